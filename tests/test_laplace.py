"""Waffle gate Laplace solver tests"""

import math
import time

import numpy as np
import pytest

from kiesa import laplace


def strip(width_cells, length_cells):
    """Return a strip sheet with electrodes on its two ends along x."""
    inside = np.ones((length_cells, width_cells), dtype=bool)
    held = np.full((length_cells + 1, width_cells + 1), np.nan)
    held[0, :] = 1.0
    held[-1, :] = 0.0
    return inside, held


def full_cross(cells_per_length, arm_cells):
    """Return the whole cross with source openings NE and SW, drain NW and SE."""
    half = cells_per_length // 2
    span = 2 * (half + arm_cells)
    centre = half + arm_cells

    # Mark the cross
    cell_x, cell_y = np.meshgrid(np.arange(span), np.arange(span), indexing="ij")
    inside = ((abs(cell_x + 0.5 - centre) < half) | (abs(cell_y + 0.5 - centre) < half))

    # Tie each opening's L-shaped edge to its terminal
    node_x, node_y = np.meshgrid(np.arange(span + 1) - centre, np.arange(span + 1) - centre,
                                 indexing="ij")
    held = np.full((span + 1, span + 1), np.nan)
    for sign_x, sign_y in ((1, 1), (-1, 1), (-1, -1), (1, -1)):
        edge_x = (node_x == sign_x * half) & (sign_y * node_y >= half)
        edge_y = (node_y == sign_y * half) & (sign_x * node_x >= half)
        held[edge_x | edge_y] = 1.0 if sign_x == sign_y else 0.0
    return inside, held


def test_published_ratios():
    print("solving the default grids")
    start = time.process_time()
    result = laplace.waffle_ratios()
    spent = time.process_time() - start
    for cells, ratio_e, ratio_b in zip(result.grids, result.ratios_e, result.ratios_b):
        print(f"  {cells} cells: (W/L)E {ratio_e:.8f} (W/L)B {ratio_b:.8f}")
    print(f"  limit: (W/L)E {result.ratio_e:.8f} (W/L)B {result.ratio_b:.8f}")
    print(f"  CPU time {spent:.2f} s")
    assert result.grids == laplace.DEFAULT_GRIDS
    assert abs(result.ratio_e - laplace.PUBLISHED_RATIO_E) < 2.5e-4
    assert abs(result.ratio_b - laplace.PUBLISHED_RATIO_B) < 1e-3


@pytest.mark.parametrize("width_cells, length_cells", [(12, 5), (5, 12), (1, 1)])
def test_strip_gives_width_over_length(width_cells, length_cells):
    print(f"strip of {width_cells} by {length_cells} cells")
    inside, held = strip(width_cells, length_cells)
    conductance = laplace.sheet_conductance(inside, held)
    print(f"  conductance {conductance:.12f}")
    assert conductance == pytest.approx(width_cells / length_cells, rel=1e-12)


@pytest.mark.parametrize("cells_per_length, arm_length", [(8, 1.0), (16, 0.5), (12, 0.25)])
def test_full_cross_matches_quadrant(cells_per_length, arm_length):
    print(f"full cross against quadrant, {cells_per_length} cells, arm {arm_length}")
    arm_cells = round(arm_length * cells_per_length)
    whole = laplace.sheet_conductance(*full_cross(cells_per_length, arm_cells))
    quadrant = laplace.solve_element(cells_per_length, arm_length)
    print(f"  full {whole:.12f} quadrant {quadrant:.12f}")
    assert quadrant == pytest.approx(whole, rel=1e-10)


def test_observed_order_is_four_thirds():
    print("observed convergence order on 32, 64 and 128 cells")
    coarse, middle, fine = (laplace.solve_element(cells) for cells in (32, 64, 128))
    order = math.log2((coarse - middle) / (middle - fine))
    print(f"  order {order:.4f}")
    assert abs(order - 4.0 / 3.0) < 0.05


def test_arm_ratio_adds_one_square_per_arm_length():
    print("conductance against arm length at 32 cells")
    short = laplace.solve_element(32, 1.0)
    long = laplace.solve_element(32, 2.0)
    print(f"  arm 1: {short:.10f}, arm 2: {long:.10f}")
    assert long - short == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("exponents", [(4.0 / 3.0,), (4.0 / 3.0, 2.0)])
@pytest.mark.parametrize("grids", [(16, 32, 64), (64, 32, 16), (20, 30, 45, 70)])
def test_richardson_recovers_limit(exponents, grids):
    print(f"Richardson on a + b h^p, grids {grids}, exponents {exponents}")
    steps = 1.0 / np.asarray(grids, dtype=float)
    values = 0.5587 + 3.0 * steps ** (4.0 / 3.0)
    if len(exponents) > 1:
        values = values - 7.0 * steps ** 2
    limit = laplace.richardson(grids, values, exponents)
    print(f"  limit {limit:.12f}")
    assert limit == pytest.approx(0.5587, abs=1e-10)


@pytest.mark.parametrize("grids, values", [
    ((16, 32), (1.0, 1.0)),
    ((16, 16, 32), (1.0, 1.0, 1.0)),
    ((16, 32, 64), (1.0, float("nan"), 1.0)),
    ((16, 0, 64), (1.0, 1.0, 1.0)),
    ((16, 32, 64), (1.0, 1.0)),
])
def test_richardson_rejects_garbled_input(grids, values):
    print(f"Richardson with grids {grids} and values {values}")
    with pytest.raises(ValueError):
        laplace.richardson(grids, values)


@pytest.mark.parametrize("cells_per_length", [0, -2, 1, 3, 64.0, True, "64"])
def test_element_rejects_garbled_grid(cells_per_length):
    print(f"element at {cells_per_length!r} cells per length")
    with pytest.raises(ValueError):
        laplace.solve_element(cells_per_length)


@pytest.mark.parametrize("arm_length", [0.0, -0.125, 0.0625, 0.3, float("nan"), float("inf"), "long"])
def test_element_rejects_bad_arm(arm_length):
    print(f"element at 8 cells per length with arm {arm_length!r}")
    with pytest.raises(ValueError):
        laplace.solve_element(8, arm_length)


def test_element_accepts_limits():
    print("element at the smallest grid and the shortest arm")
    smallest_grid = laplace.solve_element(2, 1.0)
    shortest_arm = laplace.solve_element(8, 0.125)
    print(f"  2 cells: {smallest_grid:.6f}, arm of one cell: {shortest_arm:.6f}")
    assert smallest_grid > 4.0 * 1.0
    assert shortest_arm > 4.0 * 0.125


def test_ratios_reject_empty_grid_list():
    print("waffle ratios with no grid")
    with pytest.raises(ValueError):
        laplace.waffle_ratios(())


def garbled_sheet(kind):
    """Return a sheet and node array garbled in one way."""
    inside, held = strip(4, 3)
    if kind == "node shape":
        return inside, held[:-1, :]
    if kind == "integer cells":
        return inside.astype(int), held
    if kind == "half value":
        held[0, 0] = 0.5
        return inside, held
    if kind == "one electrode":
        held[-1, :] = np.nan
        return inside, held

    # Widen the strip by a column of empty cells
    wide_inside = np.zeros((3, 6), dtype=bool)
    wide_inside[:, :4] = True
    wide_held = np.full((4, 7), np.nan)
    wide_held[:, :5] = held
    if kind == "node off sheet":
        wide_held[1, 6] = 1.0
        return wide_inside, wide_held
    if kind == "floating piece":
        wide_inside[1, 5] = True
        return wide_inside, wide_held
    if kind == "no path":
        wide_inside[:, 5] = True
        wide_held[-1, :5] = np.nan
        wide_held[-1, 5:] = 0.0
        return wide_inside, wide_held
    raise AssertionError(f"unknown garbling {kind}")


@pytest.mark.parametrize("kind", ["node shape", "integer cells", "half value", "one electrode",
                                  "node off sheet", "floating piece", "no path"])
def test_sheet_rejects_garbled_input(kind):
    print(f"sheet with {kind}")
    inside, held = garbled_sheet(kind)
    with pytest.raises(ValueError):
        laplace.sheet_conductance(inside, held)


def test_sheet_accepts_widened_strip():
    print("strip widened by a column of empty cells")
    inside, held = garbled_sheet("floating piece")
    inside[1, 5] = False
    conductance = laplace.sheet_conductance(inside, held)
    print(f"  conductance {conductance:.12f}")
    assert conductance == pytest.approx(4.0 / 3.0, rel=1e-12)


def test_command_prints_table(capsys):
    print("command on grids 16, 32 and 64")
    status = laplace.main(["--grids", "16", "32", "64"])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output)
    assert status == 0
    assert "limit" in output and "published (W/L)B" in output


def test_command_fails_on_bad_grid(capsys):
    print("command on an odd grid")
    status = laplace.main(["--grids", "16", "33", "64"])
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert status == 2
    assert "even" in error


def test_command_rejects_garbled_argument():
    print("command on a grid that is not a number")
    with pytest.raises(SystemExit):
        laplace.main(["--grids", "sixteen"])


def shifted_solver(imbalance):
    """Return a linear solver whose strip currents differ by a set share.

    On a strip two cells long the free nodes sit at 1/2. Shifting them by d
    gives currents w (1/2 - d) in and w (1/2 + d) out, whose difference is
    4 d / (1 - 2 d) of the current in.
    """
    shift = imbalance / (4.0 + 2.0 * imbalance)
    solve = laplace.spsolve
    return lambda matrix, right: solve(matrix, right) + shift


@pytest.mark.parametrize("imbalance, balanced", [(0.8e-9, True), (1.2e-9, False)])
def test_balance_just_inside_and_just_past_tolerance(monkeypatch, imbalance, balanced):
    # The tolerance is 1e-9 of the current in
    print(f"strip solve with currents that differ by {imbalance:g}")
    inside, held = strip(4, 2)
    monkeypatch.setattr(laplace, "spsolve", shifted_solver(imbalance))
    if balanced:
        assert laplace.sheet_conductance(inside, held) == pytest.approx(2.0)
    else:
        with pytest.raises(RuntimeError, match="differ"):
            laplace.sheet_conductance(inside, held)


def test_unbalanced_solve_fails(monkeypatch):
    print("element with a linear solver that returns the wrong potentials")
    monkeypatch.setattr(laplace, "spsolve", lambda matrix, right: np.full(matrix.shape[0], 0.25))
    with pytest.raises(RuntimeError):
        laplace.solve_element(8)


# Cut crossing

def test_cut_arm_is_its_plain_rectangle():
    # d1 = 0.5 um, d5 = 0.57 um and a poly.4 cut of 0.075 um: half an arm is
    # 0.57 line widths and the cut 0.15, so a drawn arm is (0.57 - 0.15) / 0.5 = 0.84
    print("cut crossing at the kit's smallest cut waffle opening")
    result = laplace.cut_waffle_ratios(laplace.CUT_GRIDS, 0.57, 0.15)
    for cells, conductance in zip(result.grids, result.conductances):
        print(f"  {cells} cells: conductance {conductance:.12f}")
    print(f"  drawn arm {2.0 * result.ratio_e:.12f}, (W/L)B {result.ratio_b:.3e}")
    assert 2.0 * result.ratio_e == pytest.approx((0.57 - 2 * 0.075) / 0.5, abs=1e-9)
    assert abs(result.ratio_b) < 1e-9


@pytest.mark.parametrize("cells_per_length, arm_length, cut", [
    (8, 1.0, 0.0), (16, 0.5, 0.25), (20, 1.0, 0.15), (20, 0.55, 0.5)])
def test_cut_crossing_adds_nothing(cells_per_length, arm_length, cut):
    print(f"cut crossing at {cells_per_length} cells, arm {arm_length}, cut {cut}")
    conductance = laplace.solve_cut_element(cells_per_length, arm_length, cut)
    print(f"  conductance {conductance:.12f} against {4.0 * (arm_length - cut):.12f}")
    assert conductance == pytest.approx(4.0 * (arm_length - cut), rel=1e-10)


def test_cut_takes_what_the_crossing_added():
    print("uncut and cut crossing on the same grid")
    whole = laplace.solve_element(32, 1.0)
    cut = laplace.solve_cut_element(32, 1.0, 0.0)
    print(f"  uncut {whole:.8f}, cut {cut:.8f}")
    assert whole - cut > 0.5


def test_cut_at_and_just_past_the_arm():
    # 8 cells a line width: a cut of 7/8 leaves one cell of a unit arm, 1 leaves none
    print("cut that leaves one cell of arm, and one that leaves none")
    assert laplace.solve_cut_element(8, 1.0, 0.875) == pytest.approx(4.0 * 0.125, rel=1e-10)
    with pytest.raises(ValueError, match="leaves no arm"):
        laplace.solve_cut_element(8, 1.0, 1.0)


@pytest.mark.parametrize("cut", [-0.125, 0.3, float("nan"), float("inf"), "wide", None])
def test_cut_rejects_garbled_cut(cut):
    print(f"cut crossing at 8 cells with cut {cut!r}")
    with pytest.raises(ValueError):
        laplace.solve_cut_element(8, 1.0, cut)


def test_cut_ratios_reject_empty_grid_list():
    print("cut ratios with no grid")
    with pytest.raises(ValueError):
        laplace.cut_waffle_ratios((), 0.57, 0.15)


def test_cut_command_prints_table(capsys):
    print("command on the cut crossing")
    status = laplace.main(["--cut", "0.15", "--arm-length", "0.57"])
    output = capsys.readouterr().out
    with capsys.disabled():
        print(output)
    assert status == 0
    assert "drawn arm between two crossings 0.84000000 against 0.84000000" in output


def test_cut_command_fails_off_the_grid(capsys):
    print("command on a cut that is not a whole number of cells")
    status = laplace.main(["--cut", "0.15", "--arm-length", "0.57", "--grids", "64", "128", "256"])
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert status == 2
    assert "whole number of cells" in error
