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


def sweep_resistance(voltage, current):
    """Small-signal resistance, the inverse slope of a line through the sweep."""
    slope = numpy.polyfit(voltage, current, 1)[0]
    if slope == 0 or not math.isfinite(slope):
        raise ValueError("the sweep carries no current, so the switch is open")
    return abs(1 / slope)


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
        simulated = sweep_resistance(voltage, current)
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
