"""Cut waffle switch layout tests"""

import dataclasses
import re
import tomllib
from pathlib import Path

import klayout.db as klayout
import pytest

from kiesa.contacts import magic_resistances
from kiesa.corners import switch_corners
from kiesa.fit import read_fit
from kiesa.kit import magic_tech
from kiesa.layout import cut_waffle
from kiesa.layout.cut_waffle import (cut_waffle_tcl, extracted_size, plan_cut_waffle,
                                     size_cut_waffle)
from kiesa.layout.waffle import plan_waffle
from kiesa.rules import Rules, read_rules
from kiesa.switches import cut_waffle_prediction

ROOT = Path(__file__).resolve().parents[1]
RULE_FILE = ROOT / "rules" / "sky130_g5v0d10v5.toml"
PREDICTIONS = ROOT / "cells" / "switch_predictions.toml"

# GDS layers of diffusion and poly
DIFFUSION = (65, 20)
POLY = (66, 20)


def kit_rules():
    return read_rules(RULE_FILE)


def with_rule(name, value):
    """The kit's rules with one value changed."""
    base = kit_rules()
    rules = dict(base.rules)
    rules[name] = dataclasses.replace(rules[name], value=value)
    return Rules(base.kit, base.devices, rules)


def generated_cut_waffles():
    predictions = tomllib.loads(PREDICTIONS.read_text())
    cells = {name: switch for name, switch in predictions.items()
             if switch["style"] == "cut_waffle"}
    assert cells, "no cut waffle switch in the predictions"
    return cells


def device_of(switch):
    return switch["device"].split("_")[0]


# Plan

def test_plan_of_a_2_by_1_array_by_hand():
    # Opening 0.57 um, cut 0.075 um: arms of 0.42 um, an edge margin of
    # 0.495 um, 2 horizontal lines of 2 arms and 1 vertical line of 3
    print("cut waffle of 2 x 1 lines")
    plan = plan_cut_waffle(kit_rules(), "nfet", 2, 1)
    assert (plan.arm_width, plan.cut, plan.grid.margin, plan.grid.space_x) == (420, 75, 495, 570)
    assert plan.arm_count == 7
    assert plan.w_over_l == pytest.approx(7 * 0.42 / 0.5)
    assert plan.grid.diffusion_width == 1490 and plan.grid.diffusion_height == 2560
    assert plan.cuts == [(420, 420, 1070, 1070), (420, 1490, 1070, 2140)]
    size = extracted_size(plan)
    assert (size.width_nm, size.length_nm, size.devices) == (420, 500, 7)


def test_arm_count_in_both_orders():
    # 3 horizontal lines of 3 arms and 2 vertical lines of 4: 17 either way round
    rules = kit_rules()
    for lines in ((3, 2), (2, 3)):
        print(f"arms of a {lines[0]} x {lines[1]} array")
        assert plan_cut_waffle(rules, "pfet", *lines).arm_count == 17


def test_cuts_keep_poly_4_around_every_crossing():
    plan = plan_cut_waffle(kit_rules(), "nfet", 3, 2)
    print(f"{len(plan.cuts)} cuts of a 3 x 2 array")
    assert len(plan.cuts) == plan.crossings == 6
    for x0, y0, x1, y1 in plan.cuts:
        assert x1 - x0 == y1 - y0 == 500 + 2 * 75
        assert 0 < x0 and x1 < plan.grid.diffusion_width
        assert 0 < y0 and y1 < plan.grid.diffusion_height


def test_opening_at_and_just_past_the_smallest_width():
    # 0.57 um leaves arms of 0.42 um, the smallest width with a model; 0.56 um leaves 0.41 um
    print("opening of 0.57 um and of 0.56 um")
    assert plan_cut_waffle(with_rule("cut_waffle_d5", 0.57), "nfet", 1, 1).arm_width == 420
    with pytest.raises(ValueError, match="arms of 410 nm, below the 420 nm"):
        plan_cut_waffle(with_rule("cut_waffle_d5", 0.56), "nfet", 1, 1)


def test_opening_of_the_finger_pitch_is_refused():
    # d5 = 0.28 um leaves arms of 0.13 um
    with pytest.raises(ValueError, match="arms of 130 nm"):
        plan_cut_waffle(with_rule("cut_waffle_d5", 0.28), "nfet", 1, 1)


def test_wide_opening_and_margin_at_and_just_past_the_contact():
    # One contact and licon.11 on both sides need 0.28 um of opening and
    # 0.285 um of edge margin
    rules = kit_rules()
    print("waffle plan with openings of 0.28 and 0.279 um, margins of 0.285 and 0.284 um")
    assert plan_waffle(rules, "nfet", "waffle", 2, 2, opening_nm=280).space_x == 280
    assert plan_waffle(rules, "nfet", "waffle", 2, 2, margin_nm=285).margin == 285
    with pytest.raises(ValueError, match="narrower than the contact spacing"):
        plan_waffle(rules, "nfet", "waffle", 2, 2, opening_nm=279)
    with pytest.raises(ValueError, match="below the 285 nm"):
        plan_waffle(rules, "nfet", "waffle", 2, 2, margin_nm=284)


def test_refused_input():
    with pytest.raises(ValueError, match="unknown device"):
        plan_cut_waffle(kit_rules(), "nokit_fet", 2, 2)
    for lines in ((0, 2), (2, 0)):
        with pytest.raises(ValueError, match="at least one line each way"):
            plan_cut_waffle(kit_rules(), "nfet", *lines)


# Tap reach

def test_tap_reach_matches_the_kit():
    # Magic grows p and n tap contacts in steps and flags diffusion left outside
    text = magic_tech().read_text()
    for layer in ("ptap_reach", "ntap_reach"):
        body = re.search(rf"templayer {layer}\b(.*?)(?=\n\s*templayer )", text, re.DOTALL)
        assert body, layer
        grown = sum(int(value) for value in re.findall(r"^\s*grow\s+(\d+)", body.group(1),
                                                        re.MULTILINE))
        print(f"{layer}: grown by {grown} nm")
        assert grown == cut_waffle.TAP_REACH_NM


def test_tap_reach_at_and_just_past_its_limit(monkeypatch):
    # 13 horizontal lines: diffusion 14.33 um tall, the tap contact's top
    # 0.66 um below it, so 14.99 um of reach
    plan = plan_cut_waffle(kit_rules(), "nfet", 13, 4)
    print(f"13 x 4 lines reach {plan.tap_reach} nm from the tap contact")
    assert plan.tap_reach == 14990
    assert not plan.within_tap_reach
    monkeypatch.setattr(cut_waffle, "TAP_REACH_NM", 14990)
    assert plan.within_tap_reach
    monkeypatch.setattr(cut_waffle, "TAP_REACH_NM", 14989)
    assert not plan.within_tap_reach


def test_tcl_refuses_a_cell_beyond_the_tap_reach():
    plan = plan_cut_waffle(kit_rules(), "nfet", 14, 4)
    with pytest.raises(ValueError, match="LU.2"):
        cut_waffle_tcl(kit_rules(), "sw_test", plan, "build/gds/sw_test.gds")


# Magic Tcl

def test_tcl_cuts_the_diffusion_before_the_gate_lines():
    rules = kit_rules()
    plan = plan_cut_waffle(rules, "pfet", 3, 2)
    tcl = cut_waffle_tcl(rules, "sw_test", plan, "build/gds/sw_test.gds")
    lines = tcl.splitlines()
    print(f"{len(lines)} lines of Tcl")
    assert lines[0] == "# Generated by kiesa build switches (kiesa/layout/cut_waffle.py); do not edit"
    assert tcl.count("erase mvpdiff") == 6
    assert lines.index("erase mvpdiff") > lines.index("paint mvpdiff")
    last_erase = len(lines) - 1 - lines[::-1].index("erase mvpdiff")
    assert last_erase < lines.index("paint poly")
    assert tcl.count("paint mvpdc") == 4 * 3


# Array sizing

def test_sizing_picks_the_smallest_area_in_both_orders():
    # Ron 12 / (h v); wide arrays are cheap in the first area, tall in the second
    def ron(horizontal, vertical):
        return 12 / (horizontal * vertical)

    print("sizing for 1 ohm with two area preferences")
    best = size_cut_waffle(ron, 1.0, lambda h, v: (h + 3) * (v + 1), 20)
    assert (best.horizontal_lines, best.vertical_lines, best.area_um2) == (6, 2, 27)
    best = size_cut_waffle(ron, 1.0, lambda h, v: (h + 1) * (v + 3), 20)
    assert (best.horizontal_lines, best.vertical_lines, best.area_um2) == (2, 6, 27)


def test_sizing_skips_arrays_that_do_not_fit():
    def ron(horizontal, vertical):
        return 12 / (horizontal * vertical)

    print("sizing with 6 x 2 left out")
    best = size_cut_waffle(ron, 1.0, lambda h, v: (h + 3) * (v + 1), 20,
                           fits=lambda h, v: (h, v) != (6, 2))
    assert (best.horizontal_lines, best.vertical_lines) != (6, 2)
    assert best.ron_ohm <= 1.0


def test_sizing_at_and_just_past_the_largest_array():
    def ron(horizontal, vertical):
        return 9 / (horizontal * vertical)

    print("sizing for 1 ohm and 0.999 ohm with at most 3 x 3 lines")
    best = size_cut_waffle(ron, 1.0, lambda h, v: h + v, 3)
    assert (best.horizontal_lines, best.vertical_lines, best.ron_ohm) == (3, 3, 1.0)
    with pytest.raises(ValueError, match="no array of up to 3 x 3"):
        size_cut_waffle(ron, 0.999, lambda h, v: h + v, 3)


def test_sizing_refuses_bad_limits():
    with pytest.raises(ValueError, match="not a positive line count"):
        size_cut_waffle(lambda h, v: 1.0, 2.0, lambda h, v: 1.0, 0)
    with pytest.raises(ValueError, match="not positive"):
        size_cut_waffle(lambda h, v: 1.0, 0.0, lambda h, v: 1.0, 4)


def test_prediction_against_hand_calculation():
    # nfet at ss_2v5_125c: k' 60.3854 uA/V2 less 10.21 % at 0.42 um, Vt 0.3153 V,
    # 7 arms of 0.84: 1 / (54.2201e-6 x 5.88 x 2.1847) = 1435.7 ohm of channel.
    # 2 x 1 lines hold 6 openings, 3 a terminal, each a contact of 280 ohm and
    # an mcon of 23 ohm at res high: 2 x 303 / 3 = 202 ohm more
    print("predicted Ron of a 2 x 1 nfet array at ss_2v5_125c")
    fit = read_fit(ROOT / "data" / "device_fit.toml")["nfet_g5v0d10v5"]
    corners = switch_corners(ROOT)
    resistances = {corner.name: magic_resistances("nfet", corner.res) for corner in corners}
    plan = plan_cut_waffle(kit_rules(), "nfet", 2, 1)
    channel, source, drain, predicted = cut_waffle_prediction(plan, fit, corners, resistances)
    print(f"  channel {channel['ss_2v5_125c']:.2f} ohm, total {predicted['ss_2v5_125c']:.2f} ohm")
    assert channel["ss_2v5_125c"] == pytest.approx(1435.7, rel=1e-4)
    assert source.value(resistances["ss_2v5_125c"]) == pytest.approx(101.0)
    assert predicted["ss_2v5_125c"] == pytest.approx(1435.7 + 202.0, rel=1e-4)


# Written views

def test_schematic_carries_one_device_an_arm():
    rules = kit_rules()
    for name, switch in generated_cut_waffles().items():
        plan = plan_cut_waffle(rules, device_of(switch), switch["horizontal_lines"],
                               switch["vertical_lines"])
        text = (ROOT / "cells" / f"{name}.spice").read_text()
        print(f"{name}: {plan.arm_count} arms")
        assert text.startswith("* Generated by kiesa build switches")
        assert text.count(" w=0.42 l=0.5") == plan.arm_count
        assert switch["w_over_l_extracted"] == pytest.approx(plan.w_over_l, rel=1e-5)
        assert switch["w_over_l_effective"] == pytest.approx(plan.w_over_l, rel=1e-5)


def test_gates_and_area_against_the_written_gds():
    # Second calculation of the gates and the drawn area, from the GDS that Magic wrote
    rules = kit_rules()
    for name, switch in generated_cut_waffles().items():
        gds = ROOT / "build" / "gds" / f"{name}.gds"
        assert gds.is_file(), f"{gds} is not built; run make first"
        layout = klayout.Layout()
        layout.read(str(gds))
        top = layout.top_cell()
        plan = plan_cut_waffle(rules, device_of(switch), switch["horizontal_lines"],
                               switch["vertical_lines"])
        box = top.dbbox()
        print(f"{name}: GDS {box.width() * box.height():.4f} um2, plan {plan.area_um2:.4f} um2")
        assert box.width() * box.height() == pytest.approx(plan.area_um2, rel=1e-6)

        # Every gate is a straight rectangle of one arm
        diffusion = klayout.Region(top.begin_shapes_rec(layout.layer(*DIFFUSION)))
        poly = klayout.Region(top.begin_shapes_rec(layout.layer(*POLY)))
        gates = list((diffusion & poly).merged().each())
        sizes = {tuple(sorted((gate.bbox().width(), gate.bbox().height()))) for gate in gates}
        print(f"  {len(gates)} gates of {sizes}")
        assert len(gates) == plan.arm_count
        assert all(gate.is_box() for gate in gates)
        assert sizes == {(420, 500)}
