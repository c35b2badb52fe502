"""Comparator threshold search"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy

# Decisions whose common mode the offset bench sets, the last standing for 5 to 10
DECISIONS = (1, 2, 3, 4, 10)

# Servo schedule of benches/offset.sp, whose first edge follows one warm-up period
FIRST_EDGE_S = 64.5e-9
PERIOD_S = 62.5e-9
STEPS = 12
FIRST_STEP_V = 32e-3
START_V = 8e-6

# Each decision is read this long before its servo window opens
READ_BEFORE_WINDOW_S = 0.5e-9
WINDOW_AFTER_EDGE_S = PERIOD_S / 2 - 2e-9

# An applied step may differ from the schedule by this share of it
STEP_TOLERANCE = 0.05

# Columns that the offset deck writes
COLUMNS = ("time", "v(servo)", "v(outp)", "v(outn)", "v(latch)")

# A decision counts once the outputs differ by this share of VDD, where the
# servo's tanh() gives a whole step
RESOLVED_SHARE = 0.05

# Offset limit of the specification row offset_yield
LIMIT_V = 10e-3


def common_mode_share(decision):
    """Common mode of decision k as a share of VDD, 1 - 2^-k."""
    if isinstance(decision, bool) or not isinstance(decision, int) or decision < 1:
        raise ValueError(f"decision {decision!r} is not a whole number of at least 1")
    return 1 - 2.0 ** -decision


def step_v(index):
    """Servo step after decision index + 1 of a search."""
    return FIRST_STEP_V * 0.5 ** index


def search_range_v():
    """Farthest input from zero that the last decision of a search can see."""
    return START_V + sum(step_v(index) for index in range(STEPS - 1))


@dataclass(frozen=True)
class Search:
    """One threshold search: the inputs tried, in volts, and the decisions, 1 for OUTP high."""

    inputs: tuple[float, ...]
    decisions: tuple[int, ...]

    @property
    def in_range(self):
        """True when the search saw the comparator decide both ways."""
        return any(self.decisions) and not all(self.decisions)

    @property
    def threshold_v(self):
        """Midpoint of the last input decided high and the last decided low.

        A search that left its range gives the end of the range on the side
        of its threshold, a bound and not a threshold.
        """
        if not self.in_range:
            return -search_range_v() if self.decisions[0] else search_range_v()
        high = [value for value, decision in zip(self.inputs, self.decisions) if decision]
        low = [value for value, decision in zip(self.inputs, self.decisions) if not decision]
        return (high[-1] + low[-1]) / 2

    @property
    def resolution_v(self):
        """Half the gap between the last inputs decided either way, inf out of range."""
        if not self.in_range:
            return math.inf
        high = [value for value, decision in zip(self.inputs, self.decisions) if decision]
        low = [value for value, decision in zip(self.inputs, self.decisions) if not decision]
        return abs(high[-1] - low[-1]) / 2


def read_trace(path):
    """Read one wrdata file of the offset deck as {column: array}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no servo trace at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ValueError(f"{path.name} does not start with the columns {' '.join(COLUMNS)}")

    # Numbers, one row a time point
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not numbers: '{line[:60]}'") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path.name} line {number} has {len(values)} values or one that "
                             "is not finite")
        rows.append(values)
    table = numpy.array(rows)
    if table.shape[0] < 2 or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path.name} holds too few rows or a time that does not rise")
    return {name: table[:, index] for index, name in enumerate(COLUMNS)}


def read_search(trace, vdd):
    """Return the Search of one servo trace.

    Decision k is read half a nanosecond before its servo window opens, with
    LATCH high, and its input is the servo value then. Each input must follow
    from the one before by the scheduled step against the decision, so a
    trace of another schedule or of a servo that pushes the wrong way fails.
    """
    if not (math.isfinite(vdd) and vdd > 0):
        raise ValueError(f"supply {vdd!r} is not a positive number")
    time = trace["time"]
    last = FIRST_EDGE_S + (STEPS - 1) * PERIOD_S + WINDOW_AFTER_EDGE_S
    if time[-1] < last:
        raise ValueError(f"the trace ends at {time[-1] * 1e9:.1f} ns, before its "
                         f"{STEPS} decisions")

    # Input and decision of each step
    inputs, decisions = [], []
    for step in range(STEPS):
        instant = FIRST_EDGE_S + step * PERIOD_S + WINDOW_AFTER_EDGE_S - READ_BEFORE_WINDOW_S
        servo = float(numpy.interp(instant, time, trace["v(servo)"]))
        latch = float(numpy.interp(instant, time, trace["v(latch)"]))
        difference = float(numpy.interp(instant, time, trace["v(outp)"])
                           - numpy.interp(instant, time, trace["v(outn)"]))
        if latch < vdd / 2:
            raise ValueError(f"LATCH is low at decision {step + 1}, so the trace does not "
                             "follow the deck's schedule")
        if abs(difference) < RESOLVED_SHARE * vdd:
            raise ValueError(f"decision {step + 1} is unresolved, OUTP - OUTN = "
                             f"{difference:.3f} V at {instant * 1e9:.1f} ns")
        inputs.append(servo)
        decisions.append(int(difference > 0))

    # Steps against the schedule
    if abs(inputs[0] - START_V) > STEP_TOLERANCE * step_v(STEPS - 1):
        raise ValueError(f"the search starts at {inputs[0] * 1e6:.3f} uV, not "
                         f"{START_V * 1e6:.3f} uV")
    for index in range(STEPS - 1):
        expected = -step_v(index) if decisions[index] else step_v(index)
        applied = inputs[index + 1] - inputs[index]
        if abs(applied - expected) > STEP_TOLERANCE * step_v(index):
            raise ValueError(f"step {index + 1} of the servo is {applied * 1e6:.3f} uV where "
                             f"the schedule asks {expected * 1e6:.3f} uV")
    return Search(tuple(inputs), tuple(decisions))


@dataclass(frozen=True)
class Offsets:
    """Searches of one sample at the decisions of DECISIONS, and the limit in volts."""

    searches: dict
    limit_v: float = LIMIT_V

    @property
    def by_decision(self):
        """Threshold of each decision in volts."""
        return {decision: search.threshold_v for decision, search in self.searches.items()}

    @property
    def in_range(self):
        return all(search.in_range for search in self.searches.values())

    @property
    def offset_pass(self):
        """1 when every search stayed in range and every threshold lies within the limit."""
        inside = all(abs(value) <= self.limit_v for value in self.by_decision.values())
        return int(inside and self.in_range)

    @property
    def worst_v(self):
        """Threshold of the largest magnitude, the first of equal ones."""
        worst = None
        for value in self.by_decision.values():
            if worst is None or abs(value) > abs(worst):
                worst = value
        return worst

    def figures(self):
        """The bench's figures by name, in mV."""
        thresholds = self.by_decision
        figures = {f"offset_d{decision}_mv": value * 1e3 for decision, value in thresholds.items()}
        for decision in DECISIONS[:-1]:
            figures[f"offset_d{decision}_less_d10_mv"] = \
                (thresholds[decision] - thresholds[DECISIONS[-1]]) * 1e3
        figures["offset_worst_mv"] = self.worst_v * 1e3
        figures["offset_pass"] = self.offset_pass
        return figures


def measure_offsets(folder, vdd, limit_v=LIMIT_V):
    """Read the five servo traces of one run and return its Offsets."""
    if not (math.isfinite(limit_v) and limit_v > 0):
        raise ValueError(f"offset limit {limit_v!r} is not a positive number")
    searches = {}
    for decision in DECISIONS:
        path = Path(folder) / f"offset_{decision}.txt"
        try:
            searches[decision] = read_search(read_trace(path), vdd)
        except ValueError as error:
            raise ValueError(f"decision {decision}: {error}") from None
    return Offsets(searches, limit_v)


def offsets_of_decisions(thresholds):
    """Return the ten offsets of a conversion, decisions 1 to 10, from {decision: volts}.

    Decisions 5 to 9 take the offset of decision 10, whose common mode lies
    within 3 % of VDD of theirs.
    """
    missing = [decision for decision in DECISIONS if decision not in thresholds]
    if missing:
        raise ValueError(f"no offset for decisions {missing}")
    return [thresholds[decision if decision in DECISIONS else DECISIONS[-1]]
            for decision in range(1, 11)]
