"""Resistive-sheet stand-in tests"""

from pathlib import Path

import numpy as np
import pytest

from kiesa import laplace, sheet
from kiesa.corners import Corner, switch_corners
from kiesa.fit import read_fit
from kiesa.ron import RATIO_B, asymmetric_waffle_cell, waffle_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIT = ROOT / "data" / "device_fit.toml"
RULES = ROOT / "rules" / "sky130_g5v0d10v5.toml"
DEVICE = "nfet_g5v0d10v5"

# Thick-oxide cell in um
D1, D5 = 0.5, 0.28

# The 3 x 3 waffle's central crossing at 50 cells a line lies 0.285 % above
# the limit that kiesa.laplace extrapolates from 50, 100 and 200 cells
CROSSING_ERROR = 0.003


def rectangle(width_cells, length_cells):
    """Return a channel of width x length cells with source and drain columns."""
    mask = np.full((width_cells, length_cells + 2), sheet.CHANNEL, dtype=np.int8)
    mask[:, 0] = sheet.SOURCE
    mask[:, -1] = sheet.DRAIN
    return mask


# Rectangle and finger

@pytest.mark.parametrize("width_cells, length_cells", [(7, 3), (3, 7), (1, 1)])
def test_rectangle_gives_width_over_length(width_cells, length_cells, tmp_path):
    print(f"rectangle of {width_cells} x {length_cells} cells")
    mask = rectangle(width_cells, length_cells)
    squares = sheet.sheet_squares(mask)
    print(f"  sparse solve {squares:.12f} squares")
    assert squares == pytest.approx(width_cells / length_cells, rel=1e-12)

    # Run ngspice at 1 kohm per square
    ohm = sheet.sheet_resistance(mask, 1000.0, tmp_path)
    print(f"  ngspice {ohm:.9f} ohm")
    assert ohm == pytest.approx(1000.0 * length_cells / width_cells, rel=1e-9)


@pytest.mark.parametrize("finger_count", [1, 2, 5])
def test_finger_mask_gives_count_times_width_over_length(finger_count):
    print(f"{finger_count} fingers of 2 um at d1 {D1} um")
    mask = sheet.finger_mask(finger_count, 2.0, D1, D5, cells_per_line=25)
    squares = sheet.sheet_squares(mask)
    print(f"  {squares:.12f} squares against {finger_count * 2.0 / D1:g}")
    assert squares == pytest.approx(finger_count * 2.0 / D1, rel=1e-12)


def test_finger_mask_alternates_source_and_drain():
    print("strips of a two-finger mask")
    mask = sheet.finger_mask(2, 0.5, D1, D5, cells_per_line=25)
    strips = [int(code) for index, code in enumerate(mask[0]) if index == 0 or code != mask[0][index - 1]]
    assert strips == [sheet.SOURCE, sheet.CHANNEL, sheet.DRAIN, sheet.CHANNEL, sheet.SOURCE]
    assert mask.shape == (25, 3 * 14 + 2 * 25)


# Waffle geometry

def test_waffle_mask_geometry():
    print("3 x 3 waffle at 25 cells a line")
    mask = sheet.waffle_mask(3, 3, D1, D5, 0.0, cells_per_line=25)
    # 2 x 14 edge + 3 x 25 lines + 2 x 14 openings
    assert mask.shape == (131, 131)
    assert mask[0, 0] == sheet.SOURCE and mask[0, -1] == sheet.DRAIN
    assert mask[-1, 0] == sheet.DRAIN and mask[-1, -1] == sheet.SOURCE

    # Checkerboard of the 4 x 4 openings
    centres = [7, 14 + 25 + 7, 14 + 2 * 25 + 14 + 7, 131 - 7]
    for row, y in enumerate(centres):
        for column, x in enumerate(centres):
            expected = sheet.SOURCE if (row + column) % 2 == 0 else sheet.DRAIN
            assert mask[y, x] == expected
    assert np.count_nonzero(mask == sheet.CHANNEL) == 2 * 3 * 25 * 131 - 9 * 25 * 25


def test_waffle_mask_stretches_rows_by_d6():
    print("2 x 2 waffle with d6 0.1 um")
    mask = sheet.waffle_mask(2, 2, D1, D5, 0.1, cells_per_line=25)
    # Horizontal lines are 14 + 5 cells apart, vertical lines 14
    assert mask.shape == (2 * 14 + 2 * 25 + 19, 2 * 14 + 2 * 25 + 14)


def test_edge_margin_rounds_to_the_nearest_cell():
    print("edge margin at 25, 50 and 100 cells a line")
    assert sheet.meshed_edge(D1, 25) == pytest.approx(0.28)
    assert sheet.meshed_edge(D1, 50) == pytest.approx(0.29)
    assert sheet.meshed_edge(D1, 100) == pytest.approx(0.285)
    with pytest.raises(ValueError, match="shorter than one"):
        sheet.meshed_edge(D1, 1, edge_um=0.2)


def test_waffle_mask_refuses_bad_dimensions():
    print("waffle and finger masks with bad dimensions")
    with pytest.raises(ValueError, match="d5 0.27 um is not a whole number"):
        sheet.waffle_mask(2, 2, D1, 0.27, 0.0, cells_per_line=25)
    with pytest.raises(ValueError, match="rows must be at least 1"):
        sheet.waffle_mask(0, 2, D1, D5, 0.0)
    with pytest.raises(ValueError, match="columns must be an integer"):
        sheet.waffle_mask(2, 2.0, D1, D5, 0.0)
    with pytest.raises(ValueError, match="d6 must be zero or more"):
        sheet.waffle_mask(2, 2, D1, D5, -0.02)
    with pytest.raises(ValueError, match="finger width 0.51 um is not a whole number"):
        sheet.finger_mask(2, 0.51, D1, D5, cells_per_line=25)


# Effective W/L count

def test_count_against_the_drawn_waffle_of_the_review():
    # 3 x 3 lines of 0.5 um with 0.5 um openings and edges: 24 arms of one
    # square and 9 crossings
    ratio = sheet.waffle_ratio_effective(3, 3, 0.5, 0.5, 0.0, edge_um=0.5)
    print(f"(W/L)eff {ratio:.5f}")
    assert ratio == pytest.approx(24 + 9 * RATIO_B, rel=1e-12)


@pytest.mark.parametrize("d6", [0.0, 0.14])
def test_count_adds_one_elementary_cell_per_two_crossings(d6):
    print(f"mixed difference of the count at d6 {d6} um")

    def count(rows, columns):
        return sheet.waffle_ratio_effective(rows, columns, D1, D5, d6)

    per_crossing = count(5, 5) - count(5, 4) - count(4, 5) + count(4, 4)
    cell = asymmetric_waffle_cell(D1, D5, d6) if d6 else waffle_cell(D1, D5)
    assert per_crossing == pytest.approx(cell.ratio / 2, rel=1e-12)


def test_single_crossing_converges_to_the_count():
    print("one crossing at 25, 50 and 100 cells a line, edge margin 0.28 um")
    grids = (25, 50, 100)
    values = [sheet.sheet_squares(sheet.waffle_mask(1, 1, D1, D5, 0.0, cells, edge_um=0.28))
              for cells in grids]
    limit = laplace.richardson(grids, values)
    count = sheet.waffle_ratio_effective(1, 1, D1, D5, 0.0, edge_um=0.28)
    print(f"  squares {[round(value, 6) for value in values]}, limit {limit:.6f}, count {count:.6f}")
    assert values[0] > values[1] > values[2] > limit
    assert limit == pytest.approx(count, rel=1e-3)


# Interior crossing against kiesa.laplace

def test_interior_crossing_matches_laplace():
    cells = 50
    print(f"central crossing of a 3 x 3 waffle at {cells} cells a line")
    mask = sheet.waffle_mask(3, 3, D1, D5, 0.0, cells_per_line=cells)

    # Cut along the arm centre lines, which carry no current by symmetry
    gap = 28
    edge = round(sheet.meshed_edge(D1, cells) / (D1 / cells))
    start = edge + cells + gap // 2
    crossing = mask[start:start + cells + gap, start:start + cells + gap]
    squares = sheet.sheet_squares(crossing)

    # Same grid in the quadrant solver
    quadrant = laplace.solve_element(cells, D5 / 2 / D1)
    print(f"  mask {squares:.12f}, laplace {quadrant:.12f}")
    assert squares == pytest.approx(quadrant, rel=1e-10)

    # Discretisation error against the extrapolated limit
    limit = 4.0 * laplace.waffle_ratios((50, 100, 200), D5 / 2 / D1).ratio_e
    error = squares / limit - 1.0
    print(f"  limit {limit:.8f}, error {error:+.4%}")
    assert 0.0 < error < CROSSING_ERROR


# ngspice against the sparse solve

def test_ngspice_agrees_with_sparse_solve(tmp_path):
    print("2 x 3 waffle with d6, ngspice against the sparse solve")
    mask = sheet.waffle_mask(2, 3, D1, D5, 0.14, cells_per_line=25)
    squares = sheet.sheet_squares(mask)
    ohm = sheet.sheet_resistance(mask, 5000.0, tmp_path)
    difference = ohm * squares / 5000.0 - 1.0
    print(f"  {squares:.9f} squares, {ohm:.6f} ohm, difference {difference:.2e}")
    assert abs(difference) < sheet.AGREEMENT


def test_standin_at_every_corner(tmp_path):
    corners = switch_corners(ROOT)
    fit = read_fit(FIT)
    print(f"1 x 1 waffle stand-in at {[corner.name for corner in corners]}")
    ohm = sheet.waffle_standin(1, 1, DEVICE, corners, fit, D1, D5, 0.0, folder=tmp_path)
    squares = sheet.sheet_squares(sheet.waffle_mask(1, 1, D1, D5, 0.0))
    for corner in corners:
        rsq = sheet.sheet_rsq(fit[DEVICE][corner.name], corner.vdd)
        print(f"  {corner.name}: {ohm[corner.name]:.4f} ohm")
        assert ohm[corner.name] == pytest.approx(rsq / squares, rel=sheet.AGREEMENT)

    # Judge against the count on the same edge margin
    predicted = sheet.predicted_resistance(1, 1, DEVICE, corners, fit, D1, D5, 0.0,
                                           sheet.meshed_edge(D1))
    judgement = sheet.judge(ohm, predicted)
    print(f"  worst {judgement.worst_pct:.3f} % at {judgement.worst_corner}")
    assert judgement.passed and judgement.worst_pct < 1.0


def test_missing_corner_in_the_fit_raises(tmp_path):
    print("device fit without the tt corner")
    fit = read_fit(CASES / "sheet_fit_missing_corner.toml")
    corners = switch_corners(ROOT)
    with pytest.raises(ValueError, match="has no corner tt_3v3_27c"):
        sheet.waffle_standin(1, 1, DEVICE, corners, fit, D1, D5, 0.0, folder=tmp_path)
    with pytest.raises(ValueError, match="has no corner tt_3v3_27c"):
        sheet.predicted_resistance(1, 1, DEVICE, corners, fit, D1, D5, 0.0)
    assert not any(tmp_path.iterdir())


def test_missing_device_or_corners_raise():
    print("unknown device and an empty corner list")
    fit = read_fit(FIT)
    corners = switch_corners(ROOT)
    with pytest.raises(ValueError, match="no device nfet_01v8"):
        sheet.waffle_standin(1, 1, "nfet_01v8", corners, fit, D1, D5, 0.0)
    with pytest.raises(ValueError, match="no corner given"):
        sheet.waffle_standin(1, 1, DEVICE, [], fit, D1, D5, 0.0)


def test_switched_off_corner_raises():
    print("corner whose VDD lies below Vt")
    fit = {DEVICE: {"low": {"kprime": 60e-6, "vt": 1.0}}}
    with pytest.raises(ValueError, match="does not exceed"):
        sheet.waffle_standin(1, 1, DEVICE, [Corner("low", "ss", 0.9, 125)], fit, D1, D5, 0.0)


# Judgement

def test_judgement_just_inside_and_just_past_the_limit():
    print("15 % limit from both sides")
    for predicted, passed in ((114.99, True), (115.01, False), (85.01, True), (84.99, False)):
        judgement = sheet.judge({"ss": 100.0}, {"ss": predicted})
        print(f"  predicted {predicted} against 100: {judgement.worst_pct:.2f} %")
        assert judgement.passed is passed


def test_judgement_takes_the_worst_corner_in_both_orders():
    print("worst corner with the larger error on either corner and in either order")
    sheet_ohm = {"ss": 100.0, "ff": 50.0}
    first = sheet.judge(sheet_ohm, {"ss": 110.0, "ff": 60.0})
    assert first.worst_corner == "ff" and first.worst_pct == pytest.approx(20.0)
    second = sheet.judge(sheet_ohm, {"ss": 120.0, "ff": 55.0})
    assert second.worst_corner == "ss" and second.worst_pct == pytest.approx(20.0)
    reordered = sheet.judge({"ff": 50.0, "ss": 100.0}, {"ff": 60.0, "ss": 110.0})
    assert reordered.worst_corner == "ff"
    assert not first.passed and not second.passed


@pytest.mark.parametrize("sheet_ohm, predicted_ohm, message", [
    ({}, {}, "no sheet result"),
    ({"ss": 100.0}, {"tt": 100.0}, "differ"),
    ({"ss": 100.0, "tt": 90.0}, {"ss": 100.0}, "differ"),
    ({"ss": float("nan")}, {"ss": 100.0}, "not a positive number"),
    ({"ss": 100.0}, {"ss": -1.0}, "not a positive number"),
    ({"ss": "100"}, {"ss": 100.0}, "not a positive number"),
])
def test_judgement_refuses_garbled_input(sheet_ohm, predicted_ohm, message):
    print(f"judging {sheet_ohm} against {predicted_ohm}")
    with pytest.raises(ValueError, match=message):
        sheet.judge(sheet_ohm, predicted_ohm)


# Garbled masks

def garbled_masks():
    good = rectangle(4, 3)
    no_source = good.copy()
    no_source[:, 0] = sheet.FIELD
    no_drain = good.copy()
    no_drain[:, -1] = sheet.CHANNEL
    unknown = good.copy()
    unknown[1, 1] = 4
    no_channel = good.copy()
    no_channel[:, 1:-1] = sheet.FIELD
    touching = good.copy()
    touching[0, 1:-1] = sheet.DRAIN
    island = np.concatenate([good, np.zeros((2, 5), np.int8), np.ones((2, 5), np.int8)])
    apart = np.concatenate([good[:, :3], np.zeros((4, 1), np.int8), good[:, 2:]], axis=1)
    source_off_sheet = good.copy()
    source_off_sheet[:, 0] = sheet.FIELD
    source_off_sheet = np.pad(source_off_sheet, ((0, 0), (2, 0)), constant_values=sheet.FIELD)
    source_off_sheet[0, 0] = sheet.SOURCE
    return [
        ("empty", np.zeros((0, 0), np.int8), "non-empty"),
        ("flat", np.array([1, 2, 3]), "two-dimensional"),
        ("float", good.astype(float), "integer codes"),
        ("no source", no_source, "no source cell"),
        ("no drain", no_drain, "no drain cell"),
        ("unknown code", unknown, r"unknown codes \[4\]"),
        ("no channel", no_channel, "no gate channel cell"),
        ("source touches drain", touching, "source and drain openings touch"),
        ("floating channel", island, "touch no opening"),
        ("no path", apart, "joins source and drain"),
        ("source off the channel", source_off_sheet, "no source opening touches"),
    ]


@pytest.mark.parametrize("name, mask, message", garbled_masks(), ids=[case[0] for case in garbled_masks()])
def test_garbled_mask_raises(name, mask, message, tmp_path):
    print(f"garbled mask: {name}")
    with pytest.raises(ValueError, match=message):
        sheet.sheet_edges(mask)
    with pytest.raises(ValueError):
        sheet.sheet_squares(mask)
    with pytest.raises(ValueError, match=message):
        sheet.sheet_resistance(mask, 1000.0, tmp_path)
    assert not any(tmp_path.iterdir())


def test_bad_sheet_resistance_raises(tmp_path):
    print("sheet resistances that are not positive numbers")
    for rsq in (0.0, -5.0, float("inf"), "1k"):
        with pytest.raises(ValueError, match="sheet resistance"):
            sheet.sheet_resistance(rectangle(2, 2), rsq, tmp_path)


# Command line

def test_command_line_prints_the_comparison(tmp_path, capsys):
    code = sheet.main(["--rows", "1", "--columns", "1", "--fit", str(FIT), "--rules", str(RULES),
                       "--root", str(ROOT), "--work", str(tmp_path)])
    output = capsys.readouterr().out
    print(output)
    assert code == 0
    assert "sheet squares 2.810597, (W/L)eff 2.798710, ratio 1.004247" in output
    assert "stand-in pass" in output


def test_command_line_fails_on_a_missing_corner(tmp_path, capsys):
    code = sheet.main(["--rows", "1", "--columns", "1",
                       "--fit", str(CASES / "sheet_fit_missing_corner.toml"),
                       "--rules", str(RULES), "--root", str(ROOT), "--work", str(tmp_path)])
    error = capsys.readouterr().err
    print(error)
    assert code == 2 and "has no corner tt_3v3_27c" in error


def test_standin_for_every_generated_waffle_switch(tmp_path):
    # Stands in for ron_prediction of the waffle switches, which the
    # extractor sizes too small: the drawn gate as a resistive sheet against
    # the prediction that kiesa build switches wrote
    import tomllib

    from kiesa.rules import read_rules

    rules = read_rules(ROOT / "rules" / "sky130_g5v0d10v5.toml")
    fit = read_fit(ROOT / "data" / "device_fit.toml")
    corners = switch_corners(ROOT)
    predictions = tomllib.loads((ROOT / "cells" / "switch_predictions.toml").read_text())
    waffles = {name: entry for name, entry in predictions.items()
               if entry["style"] in ("waffle", "asymmetric_waffle")}
    assert waffles, "no waffle switch in the predictions"
    for name, entry in waffles.items():
        sheet_ohm = sheet.waffle_standin(entry["horizontal_lines"], entry["vertical_lines"],
                                         entry["device"], corners, fit, rules["d1"],
                                         rules["d5"], rules["d6"], folder=tmp_path / name)
        # The sheet is the gate alone, so it meets the channel part of the prediction
        verdict = sheet.judge(sheet_ohm, entry["channel_ohm"])
        print(f"{name}: sheet {sheet_ohm}, channel {entry['channel_ohm']}, {verdict}")
        assert verdict.passed, name
