"""Comparator noise: device injection and S-curve fit"""

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy
from scipy.constants import Boltzmann, zero_Celsius
from scipy.optimize import minimize
from scipy.special import ndtr

# A decision counts once OUTP and OUTN lie this share of VDD apart, as in
# the offset bench. Inputs nearest the threshold may still be regenerating
# when LATCH falls, and their sign is already plain at this share.
RESOLVED_SHARE = 0.05

# Kit devices whose channel noise may be injected
MODELS = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")

# Lines of an extracted cell that carry no transistor, by first letter
PASSIVE = ("c", "r")


@dataclass(frozen=True)
class Device:
    """One transistor instance of a cell's netlist."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    role: str = ""

    def with_role(self, role):
        return replace(self, role=role)


def subckt_lines(netlist_text, cell):
    """Return the lines of one .subckt, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    lines = text.splitlines()
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            start = index
            break
    if start is None:
        raise ValueError(f"the netlist has no .subckt {cell}")
    for index in range(start + 1, len(lines)):
        if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
            return lines[start:index + 1]
    raise ValueError(f".subckt {cell} has no .ends")


def read_devices(netlist_text, cell):
    """Return every kit transistor of a cell, by instance.

    Capacitors, resistors, comments and blank lines are passed over. Any
    other line, a transistor of another model among them, is an error, so
    that no device goes without its noise.
    """
    devices = []
    for line in subckt_lines(netlist_text, cell)[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0][0].lower()
        if first in PASSIVE:
            continue
        if first != "x" or len(words) < 6 or words[5] not in MODELS \
                or any("=" in word for word in words[1:5]):
            raise ValueError(f"unparsed line '{line[:80]}' in .subckt {cell}")
        devices.append(Device(words[0], words[1], words[2], words[3], words[4], words[5]))
    if not devices:
        raise ValueError(f".subckt {cell} holds no thick-oxide transistor")
    return devices


def find_roles(devices, connections, roles):
    """Return {role: [Device]} for each role, matched by gate and channel nets.

    The extractor may swap drain and source, so a device matches a role when
    its gate is the role's gate and its drain and source are the role's two.
    """
    found = {}
    for role in roles:
        drain, gate, source, _ = connections[role]
        found[role] = [device for device in devices if device.gate.upper() == gate
                       and {device.drain.upper(), device.source.upper()} == {drain, source}]
        if not found[role]:
            raise ValueError(f"no device of the netlist has the terminals of {role} "
                             f"(gate {gate}, channel {drain} and {source})")
    return found


def device_probe(device, quantity, instance="xdut"):
    """ngspice vector of one operating-point quantity of a kit device."""
    return f"@m.{instance}.{device.name.lower()}.m{device.model}[{quantity}]"


def current_amplitude(gm, temperature_c, gamma, step_s):
    """rms of a random current with the one-sided density 4 k T gamma gm.

    ngspice's trrandom draws one Gaussian value every step_s and holds it,
    which gives a white one-sided density of 2 NA^2 step_s below about
    1 / (2 step_s).
    """
    if not (gm >= 0 and math.isfinite(gm)):
        raise ValueError(f"transconductance {gm!r} is not a finite number of at least 0")
    if not (gamma > 0 and step_s > 0):
        raise ValueError("gamma and the noise step must be positive")
    kelvin = temperature_c + zero_Celsius
    density = 4 * Boltzmann * kelvin * gamma * gm
    return math.sqrt(density / (2 * step_s))


def integrating_stage_noise(gm, time_s, temperature_c, gamma):
    """Input-referred rms noise of an integrating pair, sqrt(4 k T gamma / (gm T)).

    gm is one side's mean transconductance over the integration time time_s.
    Each side integrates its device's current noise on its node, and the
    differential signal over that time is gm vin time_s / C, so the
    capacitance drops out.
    """
    if not (gm > 0 and time_s > 0 and gamma > 0):
        raise ValueError("gm, the integration time and gamma must be positive")
    kelvin = temperature_c + zero_Celsius
    return math.sqrt(4 * Boltzmann * kelvin * gamma / (gm * time_s))


def window_mean(time, values, start, end):
    """Time average of values from start to end, by the trapezoid rule."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    inside = (time >= start) & (time <= end)
    if not end > start or numpy.count_nonzero(inside) < 2:
        raise ValueError(f"the window from {start * 1e9:.3f} ns to {end * 1e9:.3f} ns "
                         "holds fewer than two points")
    return float(numpy.trapezoid(values[inside], time[inside])
                 / (time[inside][-1] - time[inside][0]))


def decisions_from_trace(time, outp, outn, latch, vdd):
    """Return the decision of each LATCH high phase, 1 for OUTP high, read as LATCH falls."""
    time, outp, outn, latch = (numpy.asarray(values, dtype=float)
                               for values in (time, outp, outn, latch))
    if not (time.size == outp.size == outn.size == latch.size) or time.size < 3:
        raise ValueError("the trace's columns differ in length or are too short")
    if not numpy.all(numpy.isfinite(numpy.stack([time, outp, outn, latch]))):
        raise ValueError("the trace holds a value that is not finite")
    high = latch > vdd / 2
    falls = numpy.flatnonzero(high[:-1] & ~high[1:])
    decisions = []
    for index in falls:
        difference = outp[index] - outn[index]
        if abs(difference) < RESOLVED_SHARE * vdd:
            raise ValueError(f"the decision before {time[index] * 1e9:.1f} ns is unresolved, "
                             f"OUTP - OUTN = {difference:.3f} V")
        decisions.append(int(difference > 0))
    return decisions


@dataclass(frozen=True)
class SCurve:
    mean_v: float
    sigma_v: float


def fit_s_curve(levels, highs, counts):
    """Fit P(OUTP high) = Phi((v - mean) / sigma) by maximum likelihood.

    levels are the inputs in volts, highs the decisions with OUTP high and
    counts the decisions at each level. At least two levels must hold both
    kinds of decision, or the curve's width is not measured.
    """
    levels = numpy.asarray(levels, dtype=float)
    highs = numpy.asarray(highs, dtype=float)
    counts = numpy.asarray(counts, dtype=float)
    if not (levels.shape == highs.shape == counts.shape) or levels.size < 3:
        raise ValueError("the S-curve needs at least three levels with one count each")
    finite = numpy.all(numpy.isfinite(numpy.concatenate([levels, highs, counts])))
    if not (finite and numpy.all(counts > 0) and numpy.all(highs >= 0)
            and numpy.all(highs <= counts)):
        raise ValueError("an S-curve level or count is not finite, or a count is negative "
                         "or above its total")
    mixed = numpy.sum((highs > 0) & (highs < counts))
    if mixed < 2:
        raise ValueError(f"only {mixed} level(s) hold both decisions, so the noise is not "
                         "measured, as the levels are too far apart")
    if not numpy.ptp(levels) > 0:
        raise ValueError("the S-curve levels are all equal")

    # Check the sense by the trend and by each step
    # A gently falling curve passes the step test, and its fit would return
    # a huge sigma as if it had converged.
    shares = highs / counts
    order = numpy.argsort(levels)
    trend = numpy.sum((levels - numpy.mean(levels)) * (shares - numpy.mean(shares)))
    if not trend > 0 or numpy.any(numpy.diff(shares[order]) < -0.5):
        raise ValueError("the share of OUTP high does not rise with the input, so the sense "
                         "is swapped")

    # Fit in units of the levels' spread about their centre
    centre = float(numpy.mean(levels))
    scale = float(numpy.ptp(levels)) / 4
    shifted = (levels - centre) / scale

    def cost(parameters):
        mean, log_sigma = parameters
        probability = ndtr((shifted - mean) / math.exp(log_sigma))
        probability = numpy.clip(probability, 1e-12, 1 - 1e-12)
        return -float(numpy.sum(highs * numpy.log(probability)
                                + (counts - highs) * numpy.log(1 - probability)))

    start = float(numpy.average(shifted, weights=numpy.minimum(highs, counts - highs) + 1e-9))
    result = minimize(cost, [start, 0.0], method="Nelder-Mead",
                      options={"xatol": 1e-7, "fatol": 1e-10, "maxiter": 4000})
    if not result.success:
        raise ValueError(f"the S-curve fit did not converge: {result.message}")
    mean, log_sigma = result.x
    return SCurve(float(centre + mean * scale), float(math.exp(log_sigma) * scale))


def worse(figures):
    """Return the name and value of the largest of {name: value}, the first of equal ones."""
    if not figures:
        raise ValueError("no figure to choose from")
    name, value = None, None
    for key, number in figures.items():
        if not math.isfinite(number):
            raise ValueError(f"figure {key} is {number}")
        if value is None or number > value:
            name, value = key, number
    return name, value


def read_columns(path, columns):
    """Read a wrdata file with a header line into {column: array}."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no trace at {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise ValueError(f"{path.name} does not start with the columns {' '.join(columns)}")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 3 or any(len(row) != len(columns) for row in rows):
        raise ValueError(f"{path.name} has ragged rows or too few of them")
    try:
        table = numpy.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ValueError(f"{path.name} holds a value that is not a number") from None
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path.name} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(columns)}
