"""Transition levels at the major carries from transistor-level conversions"""

from dataclasses import dataclass

import numpy

from kiesa.analysis.sar import (BOTTOMS, CODES, DECISIONS, GROUPS, TOPS, Weights, check_weights,
                                read_columns)

# Transitions of the carry bench's CI form: the major carries and their neighbours
TRANSITIONS = (255, 256, 257, 511, 512, 513, 767, 768, 769)

# Columns that the carry bench's conversion deck writes
COLUMNS = ("time", "v(topp)", "v(topn)", "v(latch)", "v(valid)") + tuple(
    f"v(c{bit})" for bit in range(DECISIONS - 1, -1, -1))

# LATCH's rising edge is read where it crosses this share of the supply
EDGE_SHARE = 0.05

# LATCH pulses a conversion: the ten decisions and the clearing pulse of cycle 16
PULSES = DECISIONS + 1


def deciding_decision(transition):
    """Index, 0 for the first, of the decision that splits codes transition - 1 and transition.

    It is the decision of the highest bit in which the two codes differ.
    """
    if not 1 <= transition < CODES:
        raise ValueError(f"transition {transition} is not one of 1 to {CODES - 1}")
    bit = (transition ^ (transition - 1)).bit_length() - 1
    return DECISIONS - 1 - bit


def decision_bit(code, decision):
    """The decision's bit of a code, decision 0 the MSB."""
    return (code >> (DECISIONS - 1 - decision)) & 1


def single_step_weights(plates, vdd, starts, width):
    """Group weights from single steps, each bottom plate raised alone and lowered again.

    plates holds the columns of read_plates; starts the time of each bottom
    plate's rise in the order of BOTTOMS, and width how long it stays up. A
    weight is the step of the group's own top plate, just before the plate
    falls, over its own step, from just before it rises. At both points the
    other bottom plates must sit at 0, and the group's at 0 and at vdd.
    """
    if len(starts) != len(BOTTOMS) or not width > 0:
        raise ValueError(f"{len(starts)} step times for {len(BOTTOMS)} bottom plates, "
                         f"width {width}")
    time = plates["time"]
    margin = width / 20
    steps = {}
    for index, (name, start) in enumerate(zip(BOTTOMS, starts)):
        before, during = start - margin, start + width - margin
        if before < time[0] or during > time[-1]:
            raise ValueError(f"the step of {name} at {start} s lies outside the record")
        values = {column: (float(numpy.interp(before, time, plates[column])),
                           float(numpy.interp(during, time, plates[column])))
                  for column in TOPS + BOTTOMS}
        for other in BOTTOMS:
            low, high = values[other]
            wanted = (0.0, vdd) if other == name else (0.0, 0.0)
            if abs(low - wanted[0]) > 1e-6 * vdd or abs(high - wanted[1]) > 1e-6 * vdd:
                raise ValueError(f"{other} is not at {wanted[0]:g} V and {wanted[1]:g} V "
                                 f"around the step of {name}")
        steps[name] = [(values[top][1] - values[top][0]) / vdd for top in TOPS]
    own, other = {"p": [], "n": []}, {"p": [], "n": []}
    for name in BOTTOMS:
        side = name[3]
        step_p, step_n = steps[name]
        own[side].append(step_p if side == "p" else step_n)
        other[side].append(step_n if side == "p" else step_p)
    check_weights(own["p"], "P")
    check_weights(own["n"], "N")
    return Weights(tuple(own["p"]), tuple(own["n"]), tuple(other["p"]), tuple(other["n"]))


def mean_weights(runs):
    """Mean of the weights of several runs, group by group."""
    if not runs:
        raise ValueError("no weights to take the mean of")
    fields = ("p", "n", "coupling_p", "coupling_n")
    return Weights(*(tuple(float(numpy.mean([getattr(run, field)[group] for run in runs]))
                           for group in range(GROUPS)) for field in fields))


def loop_residue(input_volts, code, decision, weights_p, weights_n, vdd):
    """The loop's differential top plate at a decision, after the earlier decisions of a code."""
    difference = float(input_volts)
    for earlier in range(decision):
        if earlier >= GROUPS:
            break
        if decision_bit(code, earlier):
            difference -= vdd * weights_n[earlier]
        else:
            difference += vdd * weights_p[earlier]
    return difference


def divergence(transition, code):
    """First decision at which a conversion's code leaves the path of a transition.

    The path is the decisions that codes transition - 1 and transition share,
    those before the deciding one. None when the code stays on it.
    """
    for decision in range(deciding_decision(transition)):
        if decision_bit(code, decision) != decision_bit(transition, decision):
            return decision
    return None


def against_input(transition, conversion):
    """Whether the conversion left the transition's path by a decision against its residue.

    The comparator then decided the other way from the sign of its input,
    which no shift of the loop's weights explains.
    """
    decision = divergence(transition, conversion.code)
    if decision is None:
        return False
    wanted = decision_bit(transition, decision)
    return (conversion.residues[decision] > 0) == bool(wanted)


def corrected_input(transition, input_volts, conversion, weights_p, weights_n, vdd, margin):
    """Input that brings a conversion that left a transition's path back onto it.

    Where the code left the path the transistor's top plate differs from the
    loop's by some error, and the input moves by that error the other way.
    Where the comparator decided against the sign of its residue, the input
    moves across the residue by margin more, towards the path's side.
    """
    decision = divergence(transition, conversion.code)
    if decision is None:
        return input_volts
    residue = conversion.residues[decision]
    if against_input(transition, conversion):
        sign = 1 if decision_bit(transition, decision) else -1
        return input_volts + sign * (abs(residue) + margin)
    loop = loop_residue(input_volts, transition, decision, weights_p, weights_n, vdd)
    return input_volts - (residue - loop)


def read_conversions(path):
    """Read the conversion deck's columns, refusing a garbled or short file."""
    return read_columns(path, COLUMNS, "conversion record", rising=True)


def rising_edges(time, trace, level):
    """Times at which a trace rises through a level, interpolated."""
    above = trace >= level
    starts = numpy.flatnonzero(~above[:-1] & above[1:])
    return [float(time[i] + (level - trace[i]) * (time[i + 1] - time[i])
                  / (trace[i + 1] - trace[i])) for i in starts]


def falling_edges(time, trace, level):
    return rising_edges(time, -trace, -level)


@dataclass(frozen=True)
class Conversion:
    """One transistor-level conversion: its code and the differential top plate
    as LATCH starts to rise for each decision."""
    code: int
    residues: tuple


def conversions(record, vdd, count):
    """The codes and residues of count conversions in a conversion record."""
    time = record["time"]
    difference = record["v(topp)"] - record["v(topn)"]
    edges = rising_edges(time, record["v(latch)"], EDGE_SHARE * vdd)
    if len(edges) != count * PULSES:
        raise ValueError(f"LATCH rises {len(edges)} times, not {PULSES} for each of "
                         f"{count} conversions")
    strobes = falling_edges(time, record["v(valid)"], vdd / 2)
    if len(strobes) != count:
        raise ValueError(f"VALID falls {len(strobes)} times, not once for each of {count} "
                         "conversions")
    found = []
    for index, strobe in enumerate(strobes):
        bits = [float(numpy.interp(strobe, time, record[f"v(c{bit})"])) > vdd / 2
                for bit in range(DECISIONS - 1, -1, -1)]
        code = int("".join("1" if bit else "0" for bit in bits), 2)
        times = edges[index * PULSES:index * PULSES + DECISIONS]
        clearing = edges[index * PULSES + DECISIONS]
        if times[-1] > strobe or clearing < strobe:
            raise ValueError(f"conversion {index + 1} registers its code before its last "
                             "decision or after its clearing pulse")
        found.append(Conversion(code, tuple(float(numpy.interp(t, time, difference))
                                            for t in times)))
    return found


@dataclass(frozen=True)
class CarryResult:
    """Transistor-level and loop transition levels, in V, and the LSB."""
    transitions: tuple
    transistor: tuple
    loop: tuple
    lsb: float
    unlocated: int = 0

    @property
    def differences_lsb(self):
        return [(t - l) / self.lsb for t, l in zip(self.transistor, self.loop)]

    def widths(self):
        """Code widths in LSB of each code whose two transitions were both measured."""
        levels = dict(zip(self.transitions, self.transistor))
        return {code: (levels[code + 1] - levels[code]) / self.lsb
                for code in sorted(levels) if code + 1 in levels}

    def figures(self):
        differences = self.differences_lsb
        dnl = [width - 1 for width in self.widths().values()]
        if not dnl:
            raise ValueError("no code has both of its transitions measured")
        return {"carry_difference_lsb": max(abs(value) for value in differences),
                "carry_offset_lsb": sum(differences) / len(differences),
                "carry_dnl_max_lsb": max(dnl), "carry_dnl_min_lsb": min(dnl),
                "carry_unlocated": self.unlocated}


def carry_levels(transitions, inputs, converted, loop_levels, lsb):
    """Transistor-level transition levels from one conversion near each transition.

    inputs are the differential source voltages, each near the loop's level
    of its transition. Where the decisions before the deciding one are those
    that both codes beside the transition share, the top plate's difference
    at the deciding decision lies above the level by as much as the input
    lies above it, so the level is the input less that difference, with the
    comparator's threshold at zero as in the loop. A conversion that left
    the path locates no level, and its transition is left out.
    """
    if not (len(transitions) == len(inputs) == len(converted)):
        raise ValueError(f"{len(transitions)} transitions, {len(inputs)} inputs and "
                         f"{len(converted)} conversions do not match")
    if not lsb > 0:
        raise ValueError(f"the LSB is {lsb} V")
    located, levels, loop = [], [], []
    for transition, level, conversion in zip(transitions, inputs, converted):
        if divergence(transition, conversion.code) is not None:
            continue
        located.append(transition)
        levels.append(level - conversion.residues[deciding_decision(transition)])
        loop.append(float(loop_levels[transition - 1]))
    return CarryResult(tuple(located), tuple(levels), tuple(loop), float(lsb),
                       len(transitions) - len(located))
