"""Behavioural SAR loop, group weights and linearity"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

# Binary groups of each side, 256 units down to 1, and the decisions of a conversion
GROUPS = 9
DECISIONS = 10
CODES = 2 ** DECISIONS

# A code is good while its DNL lies within this many LSB
DNL_LIMIT_LSB = 0.5

# Columns that the linearity deck writes, groups from 8 down to 0
TOPS = ("v(topp)", "v(topn)")
BOTTOMS = tuple(f"v(d{side}{group})" for side in "pn" for group in range(GROUPS - 1, -1, -1))
COLUMNS = ("time",) + TOPS + BOTTOMS

# A bottom plate is settled within this share of the supply from 0 or from it
SETTLED = 1e-6


@dataclass(frozen=True)
class Weights:
    """Group weights of both sides, groups 8 down to 0, as shares of their side's capacitance.

    coupling holds, for each group, the step of the other side's top plate
    over the group's bottom-plate step.
    """

    p: tuple[float, ...]
    n: tuple[float, ...]
    coupling_p: tuple[float, ...]
    coupling_n: tuple[float, ...]


@dataclass(frozen=True)
class Linearity:
    """DNL of codes 1 to 1022 and INL of transitions 1 to 1023, in LSB of the mean code width."""

    transitions: numpy.ndarray
    lsb: float
    dnl: numpy.ndarray
    inl: numpy.ndarray
    missing_codes: tuple[int, ...]

    @property
    def dnl_max_lsb(self):
        return float(self.dnl.max())

    @property
    def dnl_min_lsb(self):
        return float(self.dnl.min())

    @property
    def inl_max_lsb(self):
        return float(self.inl.max())

    @property
    def inl_min_lsb(self):
        return float(self.inl.min())

    @property
    def dnl_pass(self):
        inside = numpy.all(numpy.abs(self.dnl) <= DNL_LIMIT_LSB)
        return int(bool(inside) and not self.missing_codes)

    def figures(self):
        """The bench's figures by name."""
        return {"dnl_max_lsb": self.dnl_max_lsb, "dnl_min_lsb": self.dnl_min_lsb,
                "inl_max_lsb": self.inl_max_lsb, "inl_min_lsb": self.inl_min_lsb,
                "dnl_pass": self.dnl_pass}

    def report(self):
        """Lines that a linearity bench prints: a note of the extremes, then the figures.

        The widest and narrowest codes are the first of equal ones.
        """
        widest = int(numpy.argmax(self.dnl)) + 1
        narrowest = int(numpy.argmin(self.dnl)) + 1
        lines = [f"* LSB {self.lsb * 1e3:.4f} mV, widest code {widest}, narrowest code "
                 f"{narrowest}, missing codes: {' '.join(map(str, self.missing_codes)) or 'none'}"]
        for name, value in self.figures().items():
            lines.append(f"{name} = {value:.6f}" if isinstance(value, float)
                         else f"{name} = {value}")
        return lines


def check_weights(weights, side):
    """Return the nine group weights of a side, groups 8 down to 0, as an array.

    Weights that no array can have are refused.
    """
    values = numpy.asarray(weights, dtype=float)
    if values.shape != (GROUPS,):
        raise ValueError(f"side {side} has {values.size} group weights, not {GROUPS}")
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(values > 0):
        raise ValueError(f"side {side} has a group weight that is not positive: {list(values)}")
    if values.sum() >= 1:
        raise ValueError(f"the group weights of side {side} add up to {values.sum():.6f}, "
                         "not less than 1, so they are no shares of the side's capacitance")
    return values


def check_offsets(offsets):
    """Return one comparator offset in volts for each decision; None gives zero."""
    if offsets is None:
        return numpy.zeros(DECISIONS)
    values = numpy.asarray(offsets, dtype=float)
    if values.shape != (DECISIONS,) or not numpy.all(numpy.isfinite(values)):
        raise ValueError(f"the comparator needs {DECISIONS} finite offsets, one a decision, "
                         f"not {offsets!r}")
    return values


def convert(input_volts, weights_p, weights_n, vdd, offsets=None):
    """Convert one differential input with the set-and-up loop and return the code.

    The weights run from group 8 down to group 0. The top plates hold the
    sampled inputs, so their difference starts at input_volts. The
    comparator decides 1 when v(TOPP) - v(TOPN) exceeds the decision's
    offset. After decisions 1 to 9 the group k = 8 down to 0 of the lower
    side rises to vdd, which raises that side's top plate by vdd times the
    group's weight.
    """
    weights_p = check_weights(weights_p, "P")
    weights_n = check_weights(weights_n, "N")
    offsets = check_offsets(offsets)
    difference, code = float(input_volts), 0
    for decision in range(DECISIONS):
        high = difference > offsets[decision]
        code = 2 * code + int(high)

        # Raise the lower side's group
        if decision < GROUPS:
            if high:
                difference -= vdd * weights_n[decision]
            else:
                difference += vdd * weights_p[decision]
    return code


def transition_levels(weights_p, weights_n, vdd, offsets=None):
    """Return the 1023 differential inputs in volts at which the code reaches 1 to 1023.

    Level c is the least input whose code is c or more. The code rises with
    the input, because each decision splits the input range once, so the
    levels follow exactly from the decision tree: below a decision with
    threshold t, a code of the upper half needs the input above t and a
    code of the lower half needs it above t or enough for the lower branch.
    A code that no input reaches has equal levels on both sides.
    """
    weights_p = check_weights(weights_p, "P")
    weights_n = check_weights(weights_n, "N")
    offsets = check_offsets(offsets)

    def levels(decision, shift):
        # Threshold of this decision on the input
        threshold = offsets[decision] - shift
        if decision == DECISIONS - 1:
            return numpy.array([-math.inf, threshold])

        # Both branches, after the lower side's group rises
        low = levels(decision + 1, shift + vdd * weights_p[decision])
        high = levels(decision + 1, shift - vdd * weights_n[decision])
        return numpy.concatenate([numpy.minimum(threshold, low),
                                  numpy.maximum(threshold, high)])

    return levels(0, 0.0)[1:]


def linearity(transitions):
    """DNL and end-point INL from the 1023 transition levels of a 10-bit converter."""
    transitions = numpy.asarray(transitions, dtype=float)
    if transitions.shape != (CODES - 1,) or not numpy.all(numpy.isfinite(transitions)):
        raise ValueError(f"expected {CODES - 1} finite transition levels, got {transitions.size}")
    widths = numpy.diff(transitions)
    if numpy.any(widths < 0):
        raise ValueError("the transition levels fall somewhere, so the code does not rise "
                         "with the input")

    # Mean width of codes 1 to 1022
    lsb = (transitions[-1] - transitions[0]) / (CODES - 2)
    if not lsb > 0:
        raise ValueError("the transition levels span no input range")

    # DNL per code, exactly -1 where a code is missing
    missing = widths == 0
    dnl = widths / lsb - 1
    dnl[missing] = -1.0

    # INL against the line through the end transitions
    inl = (transitions - transitions[0]) / lsb - numpy.arange(CODES - 1)
    codes = tuple(int(code) for code in numpy.flatnonzero(missing) + 1)
    return Linearity(transitions, float(lsb), dnl, inl, codes)


def read_columns(path, columns, what, rising):
    """Read a wrdata file of the given columns, refusing a garbled or short file.

    what names the record in messages. The time must rise from row to row
    where rising is true, and must not go back where it is false.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no {what} at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines or tuple(name.lower() for name in lines[0]) != tuple(columns):
        raise ValueError(f"{path} does not start with the columns {' '.join(columns)}")

    # Numbers, one row a time point
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(columns) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: expected {len(columns)} finite numbers, "
                             f"got {' '.join(fields)!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ValueError(f"{path} holds {len(rows)} time points")
    data = numpy.array(rows)
    steps = numpy.diff(data[:, 0])
    if rising and numpy.any(steps <= 0):
        raise ValueError(f"{path}: the time does not rise")
    if numpy.any(steps < 0):
        raise ValueError(f"{path}: the time goes back")
    return {name: data[:, index] for index, name in enumerate(columns)}


def read_plates(path):
    """Read the plate voltages that the linearity deck writes, refusing garbled files."""
    return read_columns(path, COLUMNS, "plate voltages", rising=False)


def group_weights(plates, vdd):
    """Return the Weights from the plate voltages of one linearity run.

    Only time points at which every bottom plate sits at 0 or at vdd count.
    Their run must raise one group a time until all eighteen are up; the
    weight of a group is the step of its top plate between the last point
    before its rise and the last point before the next, over its own step.
    """
    if not vdd > 0:
        raise ValueError(f"the supply is {vdd} V")
    bottoms = numpy.array([plates[name] for name in BOTTOMS])
    high = numpy.abs(bottoms - vdd) <= SETTLED * vdd
    low = numpy.abs(bottoms) <= SETTLED * vdd
    settled = numpy.flatnonzero(numpy.all(high | low, axis=0))
    if settled.size == 0:
        raise ValueError(f"no time point has every bottom plate at 0 or at {vdd:g} V")

    # Last settled point of each state, in time order
    lasts, states = [], []
    for point in settled:
        state = tuple(high[:, point])
        if states and state == states[-1]:
            lasts[-1] = point
        else:
            states.append(state)
            lasts.append(point)

    # One more group each time, from none to all
    if any(states[0]) or len(states) != len(BOTTOMS) + 1:
        raise ValueError(f"the bottom plates pass {len(states)} states, not {len(BOTTOMS) + 1} "
                         "from all low to all high")
    steps = {}
    for before, after, old, new in zip(lasts, lasts[1:], states, states[1:]):
        raised = [index for index in range(len(BOTTOMS)) if new[index] and not old[index]]
        if len(raised) != 1 or any(old[index] and not new[index] for index in range(len(BOTTOMS))):
            raise ValueError("the bottom plates do not rise one a time and stay up")
        name = BOTTOMS[raised[0]]
        bottom_step = plates[name][after] - plates[name][before]
        steps[name] = [float(plates[top][after] - plates[top][before]) / bottom_step
                       for top in TOPS]

    # Own and other top plate of each group
    own, other = {"p": [], "n": []}, {"p": [], "n": []}
    for name in BOTTOMS:
        side = name[3]
        step_p, step_n = steps[name]
        own[side].append(step_p if side == "p" else step_n)
        other[side].append(step_n if side == "p" else step_p)
    check_weights(own["p"], "P")
    check_weights(own["n"], "N")
    return Weights(tuple(own["p"]), tuple(own["n"]), tuple(other["p"]), tuple(other["n"]))
