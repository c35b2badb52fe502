"""Resistive-sheet stand-in for waffle gates"""

import argparse
import math
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components

from kiesa.analysis.ron import error_pct
from kiesa.corners import switch_corners
from kiesa.fit import read_fit
from kiesa.laplace import sheet_conductance
from kiesa.ron import RATIO_B, finger_kprime, on_resistance
from kiesa.rules import read_rules
from kiesa.sim import SimulationError, read_raw, run_deck

# Mask codes
FIELD = 0
CHANNEL = 1
SOURCE = 2
DRAIN = 3
CODES = (FIELD, CHANNEL, SOURCE, DRAIN)

# Diffusion beyond the outermost gate lines, the sum of licon.11, licon.1 and
# licon.5c (0.055 + 0.17 + 0.06 um)
EDGE_UM = 0.285

# Grid, in cells across one gate line. With d1 = 0.5 um and d5 = 0.28 um, 25
# is the coarsest count that makes d5 whole (0.02 um cells). It puts the sheet
# 0.4 to 0.7 % above its zero-step limit on 2 x 2 to 8 x 8 openings, and rounds
# the edge margin to 0.28 um; a multiple of 100 cells draws 0.285 um exactly.
DEFAULT_CELLS_PER_LINE = 25

# Distance from a whole number of cells still taken as whole
ALIGNMENT_TOLERANCE = 1e-9

# Drain drive of the sheet deck; the network is linear, so only the ratio counts
DRIVE_V = 0.01

# Largest relative difference of the ngspice and the sparse solve
AGREEMENT = 1e-6

# Limit of the stand-in, the same as spec ron_prediction
LIMIT_PCT = 15.0


@dataclass(frozen=True)
class Judgement:
    """Sheet Ron against Kiesa's prediction at every corner."""
    errors_pct: dict
    worst_corner: str
    worst_pct: float
    limit_pct: float

    @property
    def passed(self):
        return self.worst_pct <= self.limit_pct


# Rasterised gates

def _whole_cells(length_um, cell_um, name):
    """Return a length as a whole number of cells, or raise."""
    cells = length_um / cell_um
    whole = round(cells)
    if abs(cells - whole) > ALIGNMENT_TOLERANCE * max(1.0, cells):
        raise ValueError(f"{name} {length_um} um is not a whole number of {cell_um:g} um cells")
    return whole


def _check_count(value, name, least):
    """Return a count as an int, or raise."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _check_length(value, name, allow_zero=False):
    """Return a length in um as a float, or raise."""
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        bound = "zero or more" if allow_zero else "positive"
        raise ValueError(f"{name} must be {bound}, got {value}")
    return value


def cell_size(d1_um, cells_per_line=DEFAULT_CELLS_PER_LINE):
    """Return the grid step in um for a count of cells across one gate line."""
    d1_um = _check_length(d1_um, "d1")
    cells_per_line = _check_count(cells_per_line, "cells per line", 1)
    return d1_um / cells_per_line


def meshed_edge(d1_um, cells_per_line=DEFAULT_CELLS_PER_LINE, edge_um=EDGE_UM):
    """Return the edge margin in um as the mask draws it, to the nearest cell.

    Halves round up. The margin must come out at one cell or more.
    """
    step = cell_size(d1_um, cells_per_line)
    edge_um = _check_length(edge_um, "edge margin")

    # Round with a tolerance, since 0.285 / 0.01 comes out just below 28.5
    cells = math.floor(edge_um / step + 0.5 + ALIGNMENT_TOLERANCE)
    if cells < 1:
        raise ValueError(f"edge margin {edge_um} um is shorter than one {step:g} um cell")
    return cells * step


def waffle_mask(rows, columns, d1_um, d5_um, d6_um=0.0,
                cells_per_line=DEFAULT_CELLS_PER_LINE, edge_um=EDGE_UM):
    """Return the drawn waffle gate as a mask of cell codes.

    rows horizontal and columns vertical gate lines of width d1 cross a
    diffusion rectangle. Axis 0 of the mask runs down the rows (y), axis 1
    along the columns (x). The vertical lines sit at a pitch of d1 + d5, the
    horizontal lines at d1 + d5 + d6, and the diffusion reaches the edge
    margin beyond the outermost lines, to the nearest cell. The openings,
    edge openings and corner pieces form a (rows + 1) x (columns + 1)
    checkerboard of source and drain with source in the first corner. The
    mask holds the diffusion only, so the line ends over field are left out.
    """
    rows = _check_count(rows, "rows", 1)
    columns = _check_count(columns, "columns", 1)
    d5_um = _check_length(d5_um, "d5")
    d6_um = _check_length(d6_um, "d6", allow_zero=True)
    step = cell_size(d1_um, cells_per_line)

    # Cell counts of each dimension
    line = int(cells_per_line)
    gap_x = _whole_cells(d5_um, step, "d5")
    gap_y = _whole_cells(d5_um + d6_um, step, "d5 + d6")
    edge = round(meshed_edge(d1_um, cells_per_line, edge_um) / step)
    width = 2 * edge + columns * line + (columns - 1) * gap_x
    height = 2 * edge + rows * line + (rows - 1) * gap_y

    # Starts of the gate lines
    starts_x = edge + np.arange(columns) * (line + gap_x)
    starts_y = edge + np.arange(rows) * (line + gap_y)

    # Opening index and line cover of each cell position
    position_x = np.arange(width)
    position_y = np.arange(height)
    opening_x = np.searchsorted(starts_x, position_x, side="right")
    opening_y = np.searchsorted(starts_y, position_y, side="right")
    on_line_x = np.any((position_x[:, None] >= starts_x) & (position_x[:, None] < starts_x + line), axis=1)
    on_line_y = np.any((position_y[:, None] >= starts_y) & (position_y[:, None] < starts_y + line), axis=1)

    # Checkerboard of openings and the lines over it
    parity = (opening_y[:, None] + opening_x[None, :]) % 2
    mask = np.where(parity == 0, SOURCE, DRAIN)
    mask[on_line_y[:, None] | on_line_x[None, :]] = CHANNEL
    return mask.astype(np.int8)


def finger_mask(finger_count, finger_width_um, d1_um, d5_um=0.28,
                cells_per_line=DEFAULT_CELLS_PER_LINE):
    """Return a finger device as a mask of cell codes.

    finger_count gate strips of length d1 and width finger_width lie between
    contact strips of width d5 that alternate source and drain along axis 1,
    starting with source.
    """
    finger_count = _check_count(finger_count, "finger count", 1)
    finger_width_um = _check_length(finger_width_um, "finger width")
    d5_um = _check_length(d5_um, "d5")
    step = cell_size(d1_um, cells_per_line)

    # Cell counts
    line = int(cells_per_line)
    contact = _whole_cells(d5_um, step, "d5")
    height = _whole_cells(finger_width_um, step, "finger width")

    # Strips along axis 1
    strips = []
    for index in range(finger_count + 1):
        strips.append(np.full(contact, SOURCE if index % 2 == 0 else DRAIN))
        if index < finger_count:
            strips.append(np.full(line, CHANNEL))
    row = np.concatenate(strips)
    return np.tile(row, (height, 1)).astype(np.int8)


# Sheet network

def _check_mask(mask):
    """Return the mask as an integer array, or raise for a garbled one."""
    mask = np.asarray(mask)
    if mask.ndim != 2 or mask.size == 0:
        raise ValueError(f"mask must be a non-empty two-dimensional array, got shape {mask.shape}")
    if mask.dtype.kind not in "iu":
        raise ValueError(f"mask must hold integer codes, got {mask.dtype}")
    unknown = sorted(set(np.unique(mask).tolist()) - set(CODES))
    if unknown:
        raise ValueError(f"mask holds unknown codes {unknown}, expected {list(CODES)}")
    for code, name in ((CHANNEL, "gate channel"), (SOURCE, "source"), (DRAIN, "drain")):
        if not np.any(mask == code):
            raise ValueError(f"mask has no {name} cell")
    return mask


def _corner_nodes(cells):
    """Return the grid nodes at the corners of the marked cells."""
    nodes = np.zeros((cells.shape[0] + 1, cells.shape[1] + 1), dtype=bool)
    nodes[:-1, :-1] |= cells
    nodes[1:, :-1] |= cells
    nodes[:-1, 1:] |= cells
    nodes[1:, 1:] |= cells
    return nodes


def sheet_nodes(mask):
    """Return the channel cells and the held nodes of a mask.

    inside marks the channel cells, and held gives each grid node 1 where it
    lies on a source opening's edge, 0 on a drain opening's edge and NaN where
    it is free, as kiesa.laplace.sheet_conductance takes them. Each opening is
    one equipotential electrode, tied by its contacts and metal, so only its
    edge against the channel enters the sheet.
    """
    mask = _check_mask(mask)
    inside = mask == CHANNEL
    on_sheet = _corner_nodes(inside)
    source = _corner_nodes(mask == SOURCE)
    drain = _corner_nodes(mask == DRAIN)

    # Refuse a source touching a drain
    if np.any(source & drain):
        row, column = np.argwhere(source & drain)[0]
        raise ValueError(f"source and drain openings touch at grid node ({row}, {column})")

    # Tie the opening edges
    held = np.full(on_sheet.shape, np.nan)
    held[source & on_sheet] = 1.0
    held[drain & on_sheet] = 0.0
    if not np.any(held == 1.0):
        raise ValueError("no source opening touches the gate channel")
    if not np.any(held == 0.0):
        raise ValueError("no drain opening touches the gate channel")
    return inside, held


def sheet_squares(mask):
    """Return the source-to-drain conductance of a mask in squares, by a sparse solve."""
    inside, held = sheet_nodes(mask)
    return sheet_conductance(inside, held)


def sheet_edges(mask):
    """Return the resistor network of a mask.

    Returns (first, second, squares): node numbers of each resistor and its
    conductance in squares. Node -1 is the source and -2 the drain, free nodes
    count from 0. Each channel cell lends half a square to each of its four
    edges, the 5-point scheme, so a rectangle of W x L cells between two
    electrodes conducts exactly W/L squares.
    """
    inside, held = sheet_nodes(mask)
    rows, columns = inside.shape

    # Half squares along each grid edge
    padded = np.zeros((rows + 2, columns + 2))
    padded[1:-1, 1:-1] = inside
    along_x = 0.5 * (padded[:-1, 1:-1] + padded[1:, 1:-1])
    along_y = 0.5 * (padded[1:-1, :-1] + padded[1:-1, 1:])

    # Number the nodes
    free = _corner_nodes(inside) & np.isnan(held)
    number = np.full(held.shape, -3, dtype=np.int64)
    number[free] = np.arange(np.count_nonzero(free))
    number[held == 1.0] = -1
    number[held == 0.0] = -2

    # Collect the edges on the sheet
    first = np.concatenate([number[:, :-1].ravel(), number[:-1, :].ravel()])
    second = np.concatenate([number[:, 1:].ravel(), number[1:, :].ravel()])
    squares = np.concatenate([along_x.ravel(), along_y.ravel()])
    keep = (squares > 0) & ~((first == second) & (first < 0))
    first, second, squares = first[keep], second[keep], squares[keep]

    # Check that every piece reaches an electrode and the two are joined
    count = int(np.count_nonzero(free)) + 2
    graph = coo_matrix((np.ones(first.size), (first % count, second % count)), shape=(count, count))
    _, label = connected_components(graph, directed=False)
    source_piece, drain_piece = label[count - 1], label[count - 2]
    if source_piece != drain_piece:
        raise ValueError("no piece of the gate channel joins source and drain")
    stranded = ~np.isin(label[:count - 2], [source_piece, drain_piece])
    if np.any(stranded):
        raise ValueError(f"{np.count_nonzero(stranded)} channel nodes touch no opening")
    return first, second, squares


def sheet_deck(mask, rsq):
    """Return the ngspice deck of a mask at a sheet resistance in ohm per square."""
    rsq = _check_length(rsq, "sheet resistance")
    first, second, squares = sheet_edges(mask)

    # Name the nodes
    def name(node):
        return "0" if node == -1 else "drain" if node == -2 else f"n{node}"

    lines = [f"* Resistive sheet, {np.count_nonzero(np.asarray(mask) == CHANNEL)} channel cells, "
             f"{rsq:.9g} ohm per square",
             ".options klu",
             f"Vdrain drain 0 {DRIVE_V:g}"]
    lines += [f"R{index} {name(a)} {name(b)} {rsq / value:.15g}"
              for index, (a, b, value) in enumerate(zip(first.tolist(), second.tolist(),
                                                        squares.tolist()), start=1)]
    lines += [".save i(vdrain)", ".op", ".end", ""]
    return "\n".join(lines)


def sheet_resistance(mask, rsq, folder=None, name="sheet"):
    """Return the source-to-drain resistance of a mask in ohm, by ngspice."""
    deck = sheet_deck(mask, rsq)

    # Run in the given folder or a scratch one
    if folder is None:
        with tempfile.TemporaryDirectory(prefix="kiesa-sheet-") as scratch:
            traces = read_raw(run_deck(deck, scratch, name))
    else:
        traces = read_raw(run_deck(deck, folder, name))

    # Current into the drain
    if "i(vdrain)" not in traces:
        raise SimulationError("sheet result has no trace i(vdrain)")
    current = -float(np.asarray(traces["i(vdrain)"]).ravel()[0])
    if not (math.isfinite(current) and current > 0):
        raise SimulationError(f"sheet carries a drain current of {current} A")
    return DRIVE_V / current


# Waffle on-resistance

def waffle_ratio_effective(rows, columns, d1, d5, d6, edge_um=EDGE_UM, ratio_b=RATIO_B):
    """Return Kiesa's (W/L)eff of a waffle array by counting arms and crossings.

    Each horizontal line has columns - 1 inner arms of d5 and two edge arms
    that run the edge margin to the diffusion edge, each vertical line
    rows - 1 inner arms of d5 + d6 and two edge arms. An arm conducts its
    length over d1, and each of the rows x columns crossings adds (W/L)B.
    The corner pieces are openings and add nothing. One elementary cell
    (two crossings, four arms) thus gives 4 d5/d1 + 2 (W/L)B at d6 = 0.
    """
    rows = _check_count(rows, "rows", 1)
    columns = _check_count(columns, "columns", 1)
    d1 = _check_length(d1, "d1")
    d5 = _check_length(d5, "d5")
    d6 = _check_length(d6, "d6", allow_zero=True)
    edge_um = _check_length(edge_um, "edge margin")

    # Arms and crossings
    horizontal = rows * ((columns - 1) * d5 + 2 * edge_um)
    vertical = columns * ((rows - 1) * (d5 + d6) + 2 * edge_um)
    return (horizontal + vertical) / d1 + rows * columns * ratio_b


def _corner_values(fit, device, corners):
    """Return the fitted values of a device at every corner, or raise."""
    if not corners:
        raise ValueError("no corner given")
    if device not in fit:
        raise ValueError(f"device fit has no device {device}; it holds {sorted(fit)}")
    missing = [corner.name for corner in corners if corner.name not in fit[device]]
    if missing:
        raise ValueError(f"device fit of {device} has no corner {', '.join(missing)}")
    return {corner.name: fit[device][corner.name] for corner in corners}


def sheet_rsq(values, vdd):
    """Return the sheet resistance 1/(k' (VGS - Vt)) in ohm per square at VGS = VDD.

    k' is the reference finger's, with no finger width correction, since the
    waffle has no narrow finger whose edges the correction describes.
    """
    return on_resistance(finger_kprime(values), values["vt"], vdd, 1.0)


def waffle_standin(rows, columns, device, corners, fit, d1, d5, d6,
                   cells_per_line=DEFAULT_CELLS_PER_LINE, folder=None):
    """Return the sheet model's Ron of a waffle array in ohm, {corner: ohm}, by ngspice.

    Each corner's result is compared with the sparse solve of the same mask,
    and a difference above AGREEMENT raises.
    """
    values = _corner_values(fit, device, corners)
    rsq = {corner.name: sheet_rsq(values[corner.name], corner.vdd) for corner in corners}
    mask = waffle_mask(rows, columns, d1, d5, d6, cells_per_line)
    squares = sheet_squares(mask)

    resistances = {}
    for corner in corners:
        # Run one deck a corner
        where = None if folder is None else Path(folder) / corner.name
        ohm = sheet_resistance(mask, rsq[corner.name], where, f"sheet_{corner.name}")

        # Compare with the sparse solve
        difference = ohm * squares / rsq[corner.name] - 1.0
        if abs(difference) > AGREEMENT:
            raise RuntimeError(f"ngspice and the sparse solve differ by {difference:.2e} "
                               f"at {corner.name}")
        resistances[corner.name] = ohm
    return resistances


def predicted_resistance(rows, columns, device, corners, fit, d1, d5, d6, edge_um=EDGE_UM):
    """Return Kiesa's predicted Ron of a waffle array in ohm, {corner: ohm}."""
    values = _corner_values(fit, device, corners)
    ratio = waffle_ratio_effective(rows, columns, d1, d5, d6, edge_um)
    return {corner.name: on_resistance(finger_kprime(values[corner.name]),
                                       values[corner.name]["vt"], corner.vdd, ratio)
            for corner in corners}


def judge(sheet_ohm, predicted_ohm, limit_pct=LIMIT_PCT):
    """Return the judgement of predicted against sheet Ron, corner by corner.

    The error is |predicted - sheet| / sheet, as for ron_prediction, and the
    worst corner decides.
    """
    if not sheet_ohm:
        raise ValueError("no sheet result to judge")
    if set(sheet_ohm) != set(predicted_ohm):
        raise ValueError(f"sheet corners {sorted(sheet_ohm)} and predicted corners "
                         f"{sorted(predicted_ohm)} differ")
    errors = {}
    for corner, sheet in sheet_ohm.items():
        predicted = predicted_ohm[corner]
        for value, label in ((sheet, "sheet"), (predicted, "predicted")):
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise ValueError(f"{label} Ron at {corner} is {value!r}, not a positive number")
        errors[corner] = error_pct(predicted, sheet)
    worst = max(errors, key=errors.get)
    return Judgement(errors, worst, errors[worst], limit_pct)


def main(argv: list[str]) -> int:
    """Print the sheet model against Kiesa's (W/L)eff count for one waffle array."""
    parser = argparse.ArgumentParser(
        prog="kiesa sheet",
        description="Resistive-sheet stand-in for the on-resistance of a waffle gate")
    parser.add_argument("--rows", type=int, default=3, help="horizontal gate lines")
    parser.add_argument("--columns", type=int, default=3, help="vertical gate lines")
    parser.add_argument("--d1", type=float, help="gate line width in um, from the rule file if left out")
    parser.add_argument("--d5", type=float, help="line spacing in um, from the rule file if left out")
    parser.add_argument("--d6", type=float, help="extra vertical spacing in um, from the rule file if left out")
    parser.add_argument("--cells-per-line", type=int, default=DEFAULT_CELLS_PER_LINE,
                        help="grid cells across one gate line")
    parser.add_argument("--device", default="nfet_g5v0d10v5", help="device of the fit")
    parser.add_argument("--fit", default="data/device_fit.toml", help="device fit data file")
    parser.add_argument("--rules", default="rules/sky130_g5v0d10v5.toml", help="rule file")
    parser.add_argument("--root", default=".", help="project root, for the corners")
    parser.add_argument("--work", default="build/sheet", help="folder for decks and raw files")
    arguments = parser.parse_args(argv)

    try:
        # Cell dimensions
        dimensions = {}
        for name in ("d1", "d5", "d6"):
            dimensions[name] = getattr(arguments, name)
        if None in dimensions.values():
            rules = read_rules(arguments.rules, check_kit=False)
            dimensions = {name: rules[name] if value is None else value
                          for name, value in dimensions.items()}
        d1, d5, d6 = dimensions["d1"], dimensions["d5"], dimensions["d6"]
        corners = switch_corners(arguments.root)
        fit = read_fit(arguments.fit)

        # Mesh and count
        mask = waffle_mask(arguments.rows, arguments.columns, d1, d5, d6, arguments.cells_per_line)
        edge = meshed_edge(d1, arguments.cells_per_line)
        squares = sheet_squares(mask)
        ratio = waffle_ratio_effective(arguments.rows, arguments.columns, d1, d5, d6, edge)
        print(f"waffle of {arguments.rows} x {arguments.columns} gate lines "
              f"({arguments.rows + 1} x {arguments.columns + 1} openings), "
              f"d1 {d1:g} um, d5 {d5:g} um, d6 {d6:g} um")
        print(f"grid {cell_size(d1, arguments.cells_per_line):g} um, "
              f"{arguments.cells_per_line} cells a line, mask {mask.shape[0]} x {mask.shape[1]} cells, "
              f"{np.count_nonzero(mask == CHANNEL)} channel cells, "
              f"edge margin {edge:g} um (drawn {EDGE_UM:g} um)")
        print(f"sheet squares {squares:.6f}, (W/L)eff {ratio:.6f}, "
              f"ratio {squares / ratio:.6f}")
        drawn = waffle_ratio_effective(arguments.rows, arguments.columns, d1, d5, d6)
        print(f"(W/L)eff at the drawn edge margin {drawn:.6f}", flush=True)

        # Simulate and judge
        sheet = waffle_standin(arguments.rows, arguments.columns, arguments.device, corners, fit,
                               d1, d5, d6, arguments.cells_per_line, arguments.work)
        predicted = predicted_resistance(arguments.rows, arguments.columns, arguments.device,
                                         corners, fit, d1, d5, d6, edge)
        judgement = judge(sheet, predicted)
    except (ValueError, RuntimeError, FileNotFoundError) as error:
        print(f"kiesa sheet: {error}", file=sys.stderr)
        return 2

    # Corner table
    print(f"{'corner':<13} {'Rsq ohm':>10} {'sheet ohm':>12} {'predicted ohm':>14} {'error %':>8}")
    values = _corner_values(fit, arguments.device, corners)
    for corner in corners:
        rsq = sheet_rsq(values[corner.name], corner.vdd)
        print(f"{corner.name:<13} {rsq:>10.2f} {sheet[corner.name]:>12.4f} "
              f"{predicted[corner.name]:>14.4f} {judgement.errors_pct[corner.name]:>8.3f}")
    verdict = "pass" if judgement.passed else "fail"
    print(f"stand-in {verdict}: worst {judgement.worst_pct:.3f} % at {judgement.worst_corner}, "
          f"limit {judgement.limit_pct:g} %")
    return 0 if judgement.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
