"""Waffle gate Laplace solver"""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
import scipy.sparse as sparse
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# Published figures for element E with W' = L' (arm length 1), from
# "Waffle MOS channel aspect ratio calculation with Schwarz-Christoffel
# transformation", sections Optimal Element Shape and Effective W/L of the Element B
PUBLISHED_RATIO_E = 1.1396783
PUBLISHED_RATIO_B = 0.55871

# The 5-point scheme at the 3 pi / 2 re-entrant corner of each opening sees
# the singular term r^(2/3), so the conductance error leads with h^(4/3); the
# smooth part of the solution adds the usual h^2 term. Both exponents are
# fixed from that theory rather than estimated from three grids, because the
# h^2 term biases an estimated exponent (1.34 to 1.35 on grids of 32 to 512
# cells per length) and the extrapolation with it lands further off.
EXPONENTS = (4.0 / 3.0, 2.0)

DEFAULT_GRIDS = (64, 128, 256)
DEFAULT_ARM_LENGTH = 1.0

# Grids of the cut crossing, 5 nm cells on a 0.5 um line at the finest, so
# that the kit's half opening and poly.4 cut are whole cells
CUT_GRIDS = (100, 200, 400)

# Relative mismatch of current in and current out that fails a solve
BALANCE_TOLERANCE = 1e-9

# Distance from a whole number of cells still taken as whole
ALIGNMENT_TOLERANCE = 1e-9


@dataclass(frozen=True)
class WaffleRatios:
    arm_length: float
    grids: tuple[int, ...]
    conductances: tuple[float, ...]
    ratios_e: tuple[float, ...]
    ratios_b: tuple[float, ...]
    ratio_e: float
    ratio_b: float


def sheet_conductance(inside, held):
    """Return the conductance in squares between the nodes held at 1 and at 0.

    inside is a boolean array of grid cells (nx, ny) that belong to the sheet.
    held is an array of grid nodes (nx + 1, ny + 1): 1 or 0 where a node is
    tied to an electrode, NaN where it is free. Sheet edges that are not
    electrodes carry no normal current.
    """
    inside = np.asarray(inside)
    held = np.asarray(held, dtype=float)

    # Check the shapes and values
    if inside.ndim != 2 or inside.dtype != bool or min(inside.shape) < 1:
        raise ValueError("inside must be a non-empty two-dimensional boolean array")
    cells_x, cells_y = inside.shape
    if held.shape != (cells_x + 1, cells_y + 1):
        raise ValueError(f"held has shape {held.shape}, expected {(cells_x + 1, cells_y + 1)}")
    tied = ~np.isnan(held)
    if np.any((held[tied] != 0.0) & (held[tied] != 1.0)):
        raise ValueError("held nodes must be at 0 or 1")

    # Edge conductances of the resistor network
    # Each cell is one square and lends half a square to each of its four
    # edges, which is the 5-point stencil with its natural no-current edges.
    padded = np.zeros((cells_x + 2, cells_y + 2))
    padded[1:-1, 1:-1] = inside
    along_x = 0.5 * (padded[1:-1, :-1] + padded[1:-1, 1:])
    along_y = 0.5 * (padded[:-1, 1:-1] + padded[1:, 1:-1])

    # Node pairs of each edge
    index = np.arange((cells_x + 1) * (cells_y + 1)).reshape(cells_x + 1, cells_y + 1)
    first = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    second = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    conductance = np.concatenate([along_x.ravel(), along_y.ravel()])
    present = conductance > 0.0
    first, second, conductance = first[present], second[present], conductance[present]

    # Assemble the node matrix
    count = index.size
    rows = np.concatenate([first, second, first, second])
    columns = np.concatenate([second, first, first, second])
    entries = np.concatenate([-conductance, -conductance, conductance, conductance])
    matrix = sparse.csr_matrix((entries, (rows, columns)), shape=(count, count))

    # Check the electrodes against the sheet
    on_sheet = np.zeros(count, dtype=bool)
    on_sheet[first] = True
    on_sheet[second] = True
    tied = tied.ravel()
    values = held.ravel()
    if np.any(tied & ~on_sheet):
        raise ValueError("a held node lies off the sheet")
    if not np.any(tied & (values == 1.0)) or not np.any(tied & (values == 0.0)):
        raise ValueError("the sheet needs nodes held at 1 and at 0")

    # Check for floating pieces of the sheet
    # A piece with no held node makes the matrix singular.
    pieces, label = connected_components(matrix, directed=False)
    anchored = np.zeros(pieces, dtype=bool)
    anchored[label[tied]] = True
    if not np.all(anchored[label[on_sheet]]):
        raise ValueError("a piece of the sheet touches no electrode")

    # Check for a path between the electrodes
    if not set(label[tied & (values == 1.0)].tolist()) & set(label[tied & (values == 0.0)].tolist()):
        raise ValueError("no piece of the sheet joins the two electrodes")

    # Solve for the free nodes
    free = on_sheet & ~tied
    potential = np.where(tied, values, 0.0)
    if np.any(free):
        coupling = matrix[free][:, tied] @ potential[tied]
        potential[free] = spsolve(matrix[free][:, free].tocsc(), -coupling)

    # Balance the currents of the two electrodes
    current = matrix @ potential
    current_in = float(np.sum(current[tied & (values == 1.0)]))
    current_out = -float(np.sum(current[tied & (values == 0.0)]))
    if not (math.isfinite(current_in) and current_in > 0.0):
        raise RuntimeError(f"solve gave a current of {current_in}")
    if abs(current_in - current_out) > BALANCE_TOLERANCE * current_in:
        raise RuntimeError(f"current in {current_in} and out {current_out} differ")
    return current_in


def _whole_cells(length, cells_per_length, name):
    """Return length as a whole number of grid cells, or raise."""
    cells = length * cells_per_length
    whole = round(cells)
    if abs(cells - whole) > ALIGNMENT_TOLERANCE * max(1.0, cells):
        raise ValueError(f"{name} {length} is not a whole number of cells at {cells_per_length} cells per length")
    return whole


def _check_grid(cells_per_length):
    """Return the grid count as an int, or raise."""
    if isinstance(cells_per_length, bool) or not isinstance(cells_per_length, (int, np.integer)):
        raise ValueError(f"cells per length must be an integer, got {cells_per_length!r}")
    if cells_per_length < 2 or cells_per_length % 2:
        raise ValueError(f"cells per length must be even and at least 2, got {cells_per_length}")
    return int(cells_per_length)


def _check_arm(arm_length, cells_per_length):
    """Return the arm length in cells, or raise."""
    try:
        arm = float(arm_length)
    except (TypeError, ValueError):
        raise ValueError(f"arm length must be a number, got {arm_length!r}") from None
    if not math.isfinite(arm) or arm <= 0.0:
        raise ValueError(f"arm length must be positive, got {arm_length!r}")
    arm_cells = _whole_cells(arm, cells_per_length, "arm length")
    if arm_cells < 1:
        raise ValueError(f"arm length {arm} is shorter than one cell at {cells_per_length} cells per length")
    return arm_cells


@dataclass(frozen=True)
class CutRatios:
    arm_length: float
    cut: float
    grids: tuple[int, ...]
    conductances: tuple[float, ...]
    ratio_arm: float
    ratio_e: float
    ratio_b: float


def solve_element(cells_per_length: int, arm_length: float = DEFAULT_ARM_LENGTH) -> float:
    """Return the source-to-drain conductance in squares of one gate crossing.

    The crossing is two poly lines of width 1 with four arms of arm_length
    beyond the central square. The openings around it alternate source and
    drain, and each arm end carries no normal current.
    """
    cells_per_length = _check_grid(cells_per_length)
    arm_cells = _check_arm(arm_length, cells_per_length)

    # Reduce the cross to one quadrant
    # Mirroring the cross across the centre line of a poly line swaps source
    # and drain, so with source at 1 and drain at 0 both centre lines sit at
    # 1/2. Each of the two source openings then drives G / 2 into its own
    # quadrant, where G is the quadrant conductance from opening to centre
    # lines, and the whole cross conducts G.
    half = cells_per_length // 2
    span = half + arm_cells

    # Mark the L-shaped sheet of the quadrant
    cell_x, cell_y = np.meshgrid(np.arange(span), np.arange(span), indexing="ij")
    inside = (cell_x < half) | (cell_y < half)

    # Tie the opening edges to 1 and the centre lines to 0
    node_x, node_y = np.meshgrid(np.arange(span + 1), np.arange(span + 1), indexing="ij")
    held = np.full((span + 1, span + 1), np.nan)
    held[((node_x == half) & (node_y >= half)) | ((node_y == half) & (node_x >= half))] = 1.0
    held[(node_x == 0) | (node_y == 0)] = 0.0
    return sheet_conductance(inside, held)


def solve_cut_element(cells_per_length: int, arm_length: float = DEFAULT_ARM_LENGTH,
                      cut: float = 0.0) -> float:
    """Return the source-to-drain conductance in squares of one cut gate crossing.

    The cross is that of solve_element, with the diffusion cut away under the
    central square and for cut beyond it on every side. Each arm then ends at
    the cut, where no current crosses its end, and the crossing carries none.
    """
    cells_per_length = _check_grid(cells_per_length)
    arm_cells = _check_arm(arm_length, cells_per_length)

    # Check the cut against the arm
    try:
        cut_length = float(cut)
    except (TypeError, ValueError):
        raise ValueError(f"cut must be a number, got {cut!r}") from None
    if not math.isfinite(cut_length) or cut_length < 0.0:
        raise ValueError(f"cut must be zero or positive, got {cut!r}")
    cut_cells = _whole_cells(cut_length, cells_per_length, "cut")
    if arm_cells - cut_cells < 1:
        raise ValueError(f"cut {cut_length} leaves no arm of {arm_length} at "
                         f"{cells_per_length} cells per length")

    # Reduce the cross to one quadrant, as in solve_element
    half = cells_per_length // 2
    span = half + arm_cells
    edge = half + cut_cells

    # Mark the two arm pieces that stay beyond the cut
    cell_x, cell_y = np.meshgrid(np.arange(span), np.arange(span), indexing="ij")
    inside = ((cell_x < half) & (cell_y >= edge)) | ((cell_y < half) & (cell_x >= edge))

    # Tie the opening edges to 1 and the centre lines to 0
    node_x, node_y = np.meshgrid(np.arange(span + 1), np.arange(span + 1), indexing="ij")
    held = np.full((span + 1, span + 1), np.nan)
    held[((node_x == half) & (node_y >= edge)) | ((node_y == half) & (node_x >= edge))] = 1.0
    held[((node_x == 0) & (node_y >= edge)) | ((node_y == 0) & (node_x >= edge))] = 0.0
    return sheet_conductance(inside, held)


def richardson(cells, values, exponents=EXPONENTS):
    """Return the limit of values at zero grid step.

    Fits value = limit + sum of b_k h^p_k with h = 1 / cells by least squares;
    with one grid more than exponents the fit is exact.
    """
    cells = np.asarray(cells, dtype=float)
    values = np.asarray(values, dtype=float)
    if cells.ndim != 1 or cells.shape != values.shape:
        raise ValueError("cells and values must be one-dimensional and of equal length")
    if len(set(cells.tolist())) != cells.size or cells.size < len(exponents) + 1:
        raise ValueError(f"need at least {len(exponents) + 1} distinct grids, got {cells.tolist()}")
    if not (np.all(np.isfinite(cells)) and np.all(cells > 0.0) and np.all(np.isfinite(values))):
        raise ValueError("grids must be positive and values finite")
    steps = 1.0 / cells
    design = np.column_stack([np.ones_like(steps)] + [steps ** power for power in exponents])
    solution, _, rank, _ = np.linalg.lstsq(design, values, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("grids do not separate the error terms")
    return float(solution[0])


def waffle_ratios(grids=DEFAULT_GRIDS, arm_length: float = DEFAULT_ARM_LENGTH) -> WaffleRatios:
    """Return (W/L)E and (W/L)B extrapolated from a fixed list of grids.

    The diagonals of the central square carry no normal current by symmetry
    and split the cross into four elements E in parallel, each one arm with
    its triangle of the square. (W/L)E is therefore a quarter of the cross
    conductance, (W/L)A is the arm ratio arm_length / 1, and
    (W/L)B = 4 ((W/L)E - (W/L)A) as in equation (15) of "Comparison of
    Waffle and standard gate pattern based on specific on-resistance".
    """
    grids = tuple(grids)
    if not grids:
        raise ValueError("no grid given")
    conductances = tuple(solve_element(cells, arm_length) for cells in grids)
    ratio_a = float(arm_length)
    ratios_e = tuple(value / 4.0 for value in conductances)
    ratios_b = tuple(4.0 * (value - ratio_a) for value in ratios_e)
    ratio_e = richardson(grids, conductances) / 4.0
    return WaffleRatios(arm_length=ratio_a, grids=grids, conductances=conductances,
                        ratios_e=ratios_e, ratios_b=ratios_b,
                        ratio_e=ratio_e, ratio_b=4.0 * (ratio_e - ratio_a))


def cut_waffle_ratios(grids=CUT_GRIDS, arm_length: float = DEFAULT_ARM_LENGTH,
                      cut: float = 0.0) -> CutRatios:
    """Return (W/L)E and (W/L)B of the cut crossing, extrapolated as in waffle_ratios.

    Each arm piece beyond the cut is a plain rectangle of (arm_length - cut)
    squares, which is ratio_arm. A drawn arm between two crossings is two
    such pieces, (d5 - 2 cut)/d1, and (W/L)B = 4 ((W/L)E - ratio_arm) is what
    the crossing adds.
    """
    grids = tuple(grids)
    if not grids:
        raise ValueError("no grid given")
    conductances = tuple(solve_cut_element(cells, arm_length, cut) for cells in grids)
    ratio_arm = float(arm_length) - float(cut)
    ratio_e = richardson(grids, conductances) / 4.0
    return CutRatios(arm_length=float(arm_length), cut=float(cut), grids=grids,
                     conductances=conductances, ratio_arm=ratio_arm, ratio_e=ratio_e,
                     ratio_b=4.0 * (ratio_e - ratio_arm))


def print_cut(result):
    """Print the grid table and the ratios of the cut crossing."""
    print(f"arm length {result.arm_length:g} line widths, diffusion cut {result.cut:g} "
          "line widths beyond the crossing")
    print(f"{'cells':>6} {'conductance':>13} {'(W/L)E':>11} {'(W/L)B':>11}")
    for cells, conductance in zip(result.grids, result.conductances):
        ratio_e = conductance / 4.0
        print(f"{cells:>6d} {conductance:>13.8f} {ratio_e:>11.8f} "
              f"{4.0 * (ratio_e - result.ratio_arm):>11.3e}")
    print(f"{'limit':>6} {4.0 * result.ratio_e:>13.8f} {result.ratio_e:>11.8f} "
          f"{result.ratio_b:>11.3e}")
    print(f"plain arm piece {result.ratio_arm:.8f}, drawn arm between two crossings "
          f"{2.0 * result.ratio_e:.8f} against {2.0 * result.ratio_arm:.8f}")


def main(argv: list[str]) -> int:
    """Print the grid table and the extrapolated ratios of the waffle crossing."""
    parser = argparse.ArgumentParser(prog="kiesa laplace",
                                     description="Effective W/L of the waffle gate crossing")
    parser.add_argument("--grids", type=int, nargs="+",
                        help="cells per line width, one solve each (default "
                             f"{' '.join(map(str, DEFAULT_GRIDS))}, or "
                             f"{' '.join(map(str, CUT_GRIDS))} with --cut)")
    parser.add_argument("--arm-length", type=float, default=DEFAULT_ARM_LENGTH,
                        help="arm length beyond the central square, in line widths")
    parser.add_argument("--cut", type=float,
                        help="solve the cut crossing, its diffusion cut away this far "
                             "beyond the central square, in line widths")
    arguments = parser.parse_args(argv)

    # Solve the cut crossing
    if arguments.cut is not None:
        try:
            result = cut_waffle_ratios(arguments.grids or CUT_GRIDS, arguments.arm_length,
                                       arguments.cut)
        except (ValueError, RuntimeError) as error:
            print(f"kiesa laplace: {error}", file=sys.stderr)
            return 2
        print_cut(result)
        return 0

    # Solve and extrapolate
    try:
        result = waffle_ratios(arguments.grids or DEFAULT_GRIDS, arguments.arm_length)
    except (ValueError, RuntimeError) as error:
        print(f"kiesa laplace: {error}", file=sys.stderr)
        return 2

    # Print the grid table
    print(f"arm length {result.arm_length:g} line widths, exponents 4/3 and 2")
    print(f"{'cells':>6} {'conductance':>13} {'(W/L)E':>11} {'(W/L)B':>11}")
    for cells, conductance, ratio_e, ratio_b in zip(result.grids, result.conductances,
                                                     result.ratios_e, result.ratios_b):
        print(f"{cells:>6d} {conductance:>13.8f} {ratio_e:>11.8f} {ratio_b:>11.8f}")
    print(f"{'limit':>6} {4.0 * result.ratio_e:>13.8f} {result.ratio_e:>11.8f} {result.ratio_b:>11.8f}")

    # Compare with the published element E, drawn with W' = L'
    if result.arm_length == 1.0:
        print(f"published (W/L)E {PUBLISHED_RATIO_E}, difference {result.ratio_e - PUBLISHED_RATIO_E:+.2e}")
        print(f"published (W/L)B {PUBLISHED_RATIO_B}, difference {result.ratio_b - PUBLISHED_RATIO_B:+.2e}")
    return 0
