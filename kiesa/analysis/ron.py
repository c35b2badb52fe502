"""On-resistance from a DC sweep"""

import math
import tomllib
from pathlib import Path

import numpy


def read_sweep(path):
    """Read a two-column wrdata sweep (voltage, current), refusing garbled files."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no sweep file at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if number == 1 and not _numeric(fields[0]):
            continue
        if len(fields) != 2 or not all(_numeric(field) for field in fields):
            raise ValueError(f"{path}:{number}: expected two numbers, got {line!r}")
        rows.append([float(field) for field in fields])
    if len(rows) < 3:
        raise ValueError(f"{path} holds {len(rows)} points, fewer than 3")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: the sweep voltage does not rise or a value is not finite")
    return data[:, 0], data[:, 1]


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Sign of the bench current of each device kind
# The bench reads the nfet current into the drain and the pfet current out
# of it, so a bench wired the right way gives a positive nfet sweep and a
# negative pfet sweep.
CURRENT_SIGN = {"nfet": 1, "pfet": -1}


def current_sign(device):
    """Return the sign of the bench current of a device, refusing an unknown device."""
    kind = device.split("_")[0] if isinstance(device, str) else None
    if kind not in CURRENT_SIGN:
        raise ValueError(f"unknown device {device!r}, expected an nfet or a pfet")
    return CURRENT_SIGN[kind]


def sweep_resistance(voltage, current, device):
    """Resistance at VDS = 0, from the linear term of a quadratic through the sweep.

    The channel current in the linear region is k' W/L ((VGS - Vt) V - V^2 / 2),
    so the linear term of the quadratic is the conductance at V = 0, where the
    prediction is defined. A straight line through the sweep would give the
    slope at the middle of the sweep instead.
    """
    sign = current_sign(device)
    voltage = numpy.asarray(voltage, dtype=float)
    current = numpy.asarray(current, dtype=float)

    # Check the sweep
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < 3:
        raise ValueError("the sweep needs at least 3 points of voltage and current")
    if voltage[0] != 0:
        raise ValueError(f"the sweep starts at {voltage[0]} V, not at VDS = 0")
    if not numpy.any(current[1:]):
        raise ValueError("the sweep carries no current, so the switch is open")

    # Check the sign of every point past 0 V
    wrong = voltage[1:][sign * current[1:] <= 0]
    if wrong.size:
        expected = "positive" if sign > 0 else "negative"
        raise ValueError(f"the {device} current is not {expected} at {wrong[0]:g} V, "
                         f"as from a bench wired backwards")

    # Fit the quadratic and keep its linear term
    slope = numpy.polyfit(voltage, current, 2)[1]
    if not math.isfinite(slope) or sign * slope <= 0:
        raise ValueError(f"the sweep of the {device} has a conductance of {slope} at VDS = 0")
    return 1 / (sign * slope)


def error_pct(predicted_ohm, simulated_ohm):
    """Magnitude of the prediction error, as a share of the simulated value."""
    return abs(predicted_ohm - simulated_ohm) / simulated_ohm * 100


def target_margin_pct(target_ohm, simulated_ohm):
    """How far the simulated Ron lies below its target, as a share of the target."""
    return (target_ohm - simulated_ohm) / target_ohm * 100


def read_predictions(path):
    """Read the predictions that kiesa build switches wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no predictions file at {path}")
    table = tomllib.loads(path.read_text())
    if not table:
        raise ValueError(f"{path} holds no switch")
    for name, entry in table.items():
        if not isinstance(entry.get("target_ohm"), (int, float)) or \
                not isinstance(entry.get("predicted_ohm"), dict):
            raise ValueError(f"{path}: switch {name} lacks target_ohm or predicted_ohm")
        try:
            current_sign(entry.get("device"))
        except ValueError as error:
            raise ValueError(f"{path}: switch {name}: {error}") from None
    return table


def select_style(predictions, style):
    """Keep the switches of one layout style, refusing a style with none."""
    chosen = {name: entry for name, entry in predictions.items() if entry.get("style") == style}
    if not chosen:
        raise ValueError(f"no switch of style {style!r} in the predictions")
    return chosen


def switch_figures(predictions, corner, folder):
    """Return (name, error_pct, target_margin_pct) of every switch at one corner."""
    figures = []
    for name, entry in predictions.items():
        predicted = entry["predicted_ohm"].get(corner)
        if not isinstance(predicted, (int, float)):
            raise ValueError(f"switch {name} has no prediction for corner {corner}")
        voltage, current = read_sweep(Path(folder) / f"ron_{name}.txt")
        simulated = sweep_resistance(voltage, current, entry["device"])
        figures.append((name, simulated, error_pct(predicted, simulated),
                        target_margin_pct(entry["target_ohm"], simulated)))
    return figures


def spec_limits(limits_file, figure):
    """Return (min, max) of the specification row that judges a figure."""
    table = tomllib.loads(Path(limits_file).read_text())
    for row in table.get("spec", []):
        if row.get("figure") == figure:
            return row.get("min"), row.get("max")
    raise ValueError(f"{limits_file} has no row for {figure}")


def misses(value, limits):
    """True where a figure lies outside its (min, max) limits."""
    low, high = limits
    return (low is not None and value < low) or (high is not None and value > high)
