"""Waffle switch layout tests"""

import dataclasses
import re
import tomllib
from pathlib import Path

import klayout.db as klayout
import pytest

from kiesa.layout.waffle import (arm_width_nm, diagonals, effective_ratio, extracted_size,
                                 plan_waffle, size_waffle, waffle_tcl)
from kiesa.ron import RATIO_B, waffle_cell
from kiesa.rules import Rules, read_rules
from kiesa.switches import read_design

ROOT = Path(__file__).resolve().parents[1]
RULE_FILE = ROOT / "rules" / "sky130_g5v0d10v5.toml"
CASES = ROOT / "tests" / "cases"

# GDS layer of metal1
METAL1 = (68, 20)


def kit_rules():
    return read_rules(RULE_FILE)


def with_rule(name, value):
    """The kit's rules with one value changed."""
    base = kit_rules()
    rules = dict(base.rules)
    rules[name] = dataclasses.replace(rules[name], value=value)
    return Rules(base.kit, base.devices, rules)


# Extracted size

def test_extracted_width_of_a_2_by_2_array():
    # Each line: one inner arm of 0.28 um and two end arms of 0.285 um,
    # so 4 lines x 0.85 um = 3.4 um; Magic extracts w=3.4 l=0.5 from this array
    print("extracted W of a 2 x 2 array")
    plan = plan_waffle(kit_rules(), "nfet", "waffle", 2, 2)
    size = extracted_size(plan)
    assert (size.width_nm, size.length_nm, size.devices) == (3400, 500, 1)
    assert size.w_over_l == pytest.approx(6.8)


def test_extracted_width_of_a_3_by_3_array():
    # 6 lines x (2 x 0.28 + 2 x 0.285) um = 6.78 um, as Magic extracts
    print("extracted W of a 3 x 3 array")
    size = extracted_size(plan_waffle(kit_rules(), "nfet", "asymmetric_waffle", 3, 3))
    assert (size.width_nm, size.length_nm, size.devices) == (6780, 500, 1)


def test_extracted_width_of_a_rectangular_array_in_both_orders():
    # 3 horizontal lines of 0.85 um and 2 vertical of 1.13 um: 4.81 um
    rules = kit_rules()
    for lines in ((3, 2), (2, 3)):
        print(f"extracted W of a {lines[0]} x {lines[1]} array")
        assert arm_width_nm(plan_waffle(rules, "pfet", "waffle", *lines)) == 4810


# Kiesa's effective W/L

def test_effective_ratio_by_hand():
    # 2 x 2: 3.4 / 0.5 + 4 crossings x 0.55871 = 9.03484
    rules = kit_rules()
    print("(W/L)eff of 2 x 2 and 3 x 3 arrays")
    assert effective_ratio(plan_waffle(rules, "nfet", "waffle", 2, 2)) == \
        pytest.approx(6.8 + 4 * RATIO_B)
    # 3 x 3: 6.78 / 0.5 + 9 x 0.55871 = 18.58839
    assert effective_ratio(plan_waffle(rules, "nfet", "waffle", 3, 3)) == \
        pytest.approx(18.58839)


def test_effective_ratio_approaches_the_elementary_cell():
    # M x M lines hold M^2 / 2 elementary cells, and the end arms add
    # 2 M (2 x 0.285 - 0.28) / 0.5 = 1.16 M over that
    cell = waffle_cell(0.5, 0.28)
    for lines in (1, 4, 10):
        print(f"(W/L)eff of {lines} x {lines} lines against the elementary cell")
        plan = plan_waffle(kit_rules(), "nfet", "waffle", lines, lines)
        assert effective_ratio(plan) == pytest.approx(cell.ratio * lines ** 2 / 2 + 1.16 * lines)


def test_extra_spacing_lengthens_the_vertical_arms():
    # d6 = 0.1 um: vertical arms of 0.38 um; the edge rows still hold the
    # line to 0.78 - 2 x 0.115 - 2 x 0.14 = 0.27 um
    rules = with_rule("d6", 0.1)
    plan = plan_waffle(rules, "nfet", "asymmetric_waffle", 2, 3)
    print("asymmetric waffle with d6 = 0.1 um")
    assert plan.space_y == 380 and plan.line_width == 270
    assert plan.metal_line_centre(1) - plan.row_centre(0) == 390
    assert plan.row_centre(1) - plan.metal_line_centre(1) == 440
    assert arm_width_nm(plan) == 2 * (2 * 280 + 570) + 3 * (380 + 570)
    assert plan_waffle(rules, "nfet", "waffle", 2, 3).space_y == 280


# Drawn geometry

def test_openings_form_a_checkerboard_on_one_pitch():
    plan = plan_waffle(kit_rules(), "nfet", "waffle", 3, 2)
    print("contact centres and terminals of a 3 x 2 array")
    assert [plan.column_centre(column) for column in plan.columns] == [145, 925, 1705]
    assert [plan.row_centre(row) for row in plan.rows] == [145, 925, 1705, 2485]
    assert plan.diffusion_width == 1850 and plan.diffusion_height == 2630
    terminals = [plan.terminal(column, row) for column in plan.columns for row in plan.rows]
    assert terminals.count("S") == terminals.count("D") == 6
    assert plan.terminal(0, 0) == "S" and plan.terminal(1, 0) == "D"


def test_diagonals_cover_every_opening_once():
    plan = plan_waffle(kit_rules(), "nfet", "waffle", 2, 3)
    covered = []
    for terminal, first, last in diagonals(plan):
        # A diagonal starts on the left or bottom edge and ends on the right or top
        assert first[0] == 0 or first[1] == 0
        assert last[0] == plan.vertical_lines or last[1] == plan.horizontal_lines
        steps = last[0] - first[0]
        covered += [(first[0] + step, first[1] + step) for step in range(steps + 1)]
        assert all(plan.terminal(*opening) == terminal for opening in covered[-steps - 1:])
    print(f"{len(covered)} openings on {len(diagonals(plan))} diagonals")
    assert sorted(covered) == sorted((c, r) for c in plan.columns for r in plan.rows)


def test_tcl_draws_every_opening_and_port():
    rules = kit_rules()
    for style, polygons in (("waffle", True), ("asymmetric_waffle", False)):
        plan = plan_waffle(rules, "pfet", style, 3, 2)
        tcl = waffle_tcl(rules, "sw_test", plan, "build/gds/sw_test.gds")
        print(f"{style}: {len(tcl.splitlines())} lines of Tcl")
        assert tcl.splitlines()[0].startswith("# Generated by kiesa build switches")
        assert tcl.count("paint mvpdc") == 4 * 3
        assert tcl.count("paint nwell") == 1
        assert ("polygon metal1" in tcl) == polygons
        labels = re.findall(r"^label (\w+) c metal1$", tcl, re.MULTILINE)
        assert labels == ["G", "S", "D", "B"]


def test_orthogonal_line_fills_the_row_just_inside_met1_spacing():
    # 0.78 um pitch less two 0.23 um pads and two 0.14 um spaces
    assert plan_waffle(kit_rules(), "nfet", "asymmetric_waffle", 1, 1).line_width == 270

    # Metal1 spacing of 0.205 um leaves 0.14 um for the line, 0.21 um leaves 0.13 um
    print("orthogonal line at and just past met1.1")
    assert plan_waffle(with_rule("met1_spacing", 0.205), "nfet", "asymmetric_waffle",
                       1, 1).line_width == 140
    with pytest.raises(ValueError, match="below met1.1"):
        plan_waffle(with_rule("met1_spacing", 0.21), "nfet", "asymmetric_waffle", 1, 1)


def test_body_tap_length_at_and_just_past_its_limit():
    # One vertical line: the tap runs from 0.23 um to 1.07 um, 0.84 um, which
    # holds a 0.17 um contact with 0.335 um at each end but not 0.34 um
    print("body tap at and just past its contact enclosure")
    plan = plan_waffle(with_rule("tap_over_licon_end", 0.335), "nfet", "waffle", 1, 1)
    assert (plan.tap_left, plan.diffusion_width) == (230, 1070)
    with pytest.raises(ValueError, match="too short"):
        plan_waffle(with_rule("tap_over_licon_end", 0.34), "nfet", "waffle", 1, 1)


# Array sizing

def test_sizing_picks_the_smallest_area_in_both_orders():
    # W/L h x v; wide arrays are cheap in the first area, tall in the second
    def ratio(horizontal, vertical):
        return horizontal * vertical

    print("sizing for W/L 12 with two area preferences")
    best = size_waffle(12, ratio, lambda h, v: (h + 3) * (v + 1), 20)
    assert (best.horizontal_lines, best.vertical_lines, best.area_um2) == (6, 2, 27)
    best = size_waffle(12, ratio, lambda h, v: (h + 1) * (v + 3), 20)
    assert (best.horizontal_lines, best.vertical_lines, best.area_um2) == (2, 6, 27)


def test_sizing_at_and_just_past_the_largest_array():
    def ratio(horizontal, vertical):
        return horizontal * vertical

    print("sizing for W/L 9 and 9.01 with at most 3 x 3 lines")
    best = size_waffle(9, ratio, lambda h, v: h + v, 3)
    assert (best.horizontal_lines, best.vertical_lines, best.w_over_l) == (3, 3, 9)
    with pytest.raises(ValueError, match="no array of up to 3 x 3"):
        size_waffle(9.01, ratio, lambda h, v: h + v, 3)


def test_sizing_refuses_bad_limits():
    with pytest.raises(ValueError, match="not a positive line count"):
        size_waffle(4, lambda h, v: h * v, lambda h, v: 1.0, 0)
    with pytest.raises(ValueError, match="not positive"):
        size_waffle(0, lambda h, v: h * v, lambda h, v: 1.0, 4)


def test_sizing_meets_the_need_on_the_drawn_plan():
    rules = kit_rules()

    def plan(horizontal, vertical):
        return plan_waffle(rules, "nfet", "waffle", horizontal, vertical)

    best = size_waffle(20.0, lambda h, v: effective_ratio(plan(h, v)),
                       lambda h, v: plan(h, v).area_um2, 12)
    print(f"W/L 20 in {best.horizontal_lines} x {best.vertical_lines} lines, "
          f"{best.area_um2:.2f} um2")
    assert best.w_over_l >= 20.0
    for horizontal in range(1, 13):
        for vertical in range(1, 13):
            if effective_ratio(plan(horizontal, vertical)) >= 20.0:
                assert plan(horizontal, vertical).area_um2 >= best.area_um2


# Refused input

def test_zero_lines_are_refused():
    for lines in ((0, 2), (2, 0)):
        with pytest.raises(ValueError, match="at least one line each way"):
            plan_waffle(kit_rules(), "nfet", "waffle", *lines)


def test_unknown_style_and_device_are_refused():
    with pytest.raises(ValueError, match="unknown waffle style"):
        plan_waffle(kit_rules(), "nfet", "finger", 2, 2)
    with pytest.raises(ValueError, match="unknown device"):
        plan_waffle(kit_rules(), "nokit_fet", "waffle", 2, 2)


def test_design_with_unknown_style_fails():
    with pytest.raises(ValueError, match="style 'serpentine'"):
        read_design(CASES / "waffle_design_unknown_style.toml")


def test_design_without_a_line_limit_fails():
    with pytest.raises(ValueError, match="waffle_lines_max is missing"):
        read_design(CASES / "waffle_design_no_lines_max.toml")


# Written views

def generated_waffles():
    predictions = tomllib.loads((ROOT / "cells" / "switch_predictions.toml").read_text())
    return {name: switch for name, switch in predictions.items()
            if switch["style"] in ("waffle", "asymmetric_waffle")}


def test_schematic_carries_the_extracted_size():
    rules = kit_rules()
    for name, switch in generated_waffles().items():
        device = "nfet" if switch["device"].startswith("nfet") else "pfet"
        plan = plan_waffle(rules, device, switch["style"], switch["horizontal_lines"],
                           switch["vertical_lines"])
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        print(f"{name}: {extracted_size(plan)}")
        assert text.startswith("* Generated by kiesa build switches")
        assert f"w={arm_width_nm(plan) / 1000:g} l=0.5" in text
        assert " m=" not in text
        assert switch["w_over_l_extracted"] == pytest.approx(extracted_size(plan).w_over_l,
                                                             rel=1e-5)
        assert switch["w_over_l_effective"] == pytest.approx(effective_ratio(plan), rel=1e-5)


def test_plan_area_and_metal_angles_against_the_written_gds():
    # Second calculation of the drawn area, from the GDS that Magic wrote
    rules = kit_rules()
    for name, switch in generated_waffles().items():
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        assert gds.is_file(), f"{gds} is not built; run make first"
        layout = klayout.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        box = top.dbbox()
        device = "nfet" if switch["device"].startswith("nfet") else "pfet"
        plan = plan_waffle(rules, device, switch["style"], switch["horizontal_lines"],
                           switch["vertical_lines"])
        print(f"{name}: GDS {box.width() * box.height():.4f} um2, plan {plan.area_um2:.4f} um2")
        assert box.width() * box.height() == pytest.approx(plan.area_um2, rel=1e-6)

        # Only the symmetric waffle has 45-degree metal1
        metal = klayout.Region(top.begin_shapes_rec(layout.layer(*METAL1)))
        diagonal = [edge for edge in metal.edges().each() if edge.dx() and edge.dy()]
        assert bool(diagonal) == (switch["style"] == "waffle")
        assert all(abs(edge.dx()) == abs(edge.dy()) for edge in diagonal)
