"""Top cell tests"""

from pathlib import Path

import pytest

from kiesa.layout.top import (SPACING, VIA2_PAD, VIA3_PAD, Instance, Rect, Wiring, free_height,
                              plan_top, read_view, top_tcl, track_vias, via3_fits)
from kiesa.top import CELL, CELLS, PORTS, top_schematic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Least distance of a via3 from a via2 that it does not cover
CLEAR = VIA3_PAD // 2 + VIA2_PAD // 2 + SPACING["metal3"]


@pytest.fixture(scope="module")
def views():
    print("reading the Magic Tcl of every placed cell", flush=True)
    return {name: read_view(ROOT / "layout" / f"{name}.tcl") for name in CELLS}


@pytest.fixture(scope="module")
def plan(views):
    print("placing and routing sar10", flush=True)
    return plan_top(views)


# Reading a cell's Magic Tcl

def test_view_of_a_small_cell():
    view = read_view(CASES / "top_view.tcl")
    print(view.ports, view.labels)
    assert view.ports == {"IN": ("metal3", Rect(0, 0, 3000, 300))}
    assert view.labels["NODE"] == ("metal3", Rect(0, 700, 2000, 1000))
    assert view.extent == Rect(0, -35, 3000, 1000)
    assert track_vias(view, "IN") == [1000]
    assert track_vias(view, "NODE") == []


@pytest.mark.parametrize("text, message", [
    ("paint metal3\n", "paint without a box"),
    ("box values 0um 0um 1um 1um\nlabel A c\n", "label without a box or layer"),
    ("port make\n", "port without a label"),
    ("box values 0um 0um 1um 1um\npaint metal3\n", "makes no port"),
    ("box values 0um 0um 1um\npaint metal3\n", "paint without a box"),
])
def test_garbled_view_fails(tmp_path, text, message):
    path = tmp_path / "bad.tcl"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_view(path)


def test_missing_view_fails(tmp_path):
    with pytest.raises(ValueError, match="no Magic Tcl"):
        read_view(tmp_path / "nothing.tcl")


# Placement

def test_mirrored_instance_follows_magic():
    # Magic's `getcell CELL h child 0 0 parent -10um 20um` puts the frame's
    # x at -10 um - x, as a test run of Magic showed for sar10_driver0
    view = read_view(CASES / "top_view.tcl")
    instance = Instance("test", view, -10000, 20000, mirrored=True)
    assert instance.place(Rect(0, 0, 8480, 5950)) == Rect(-18480, 20000, -10000, 25950)
    assert instance.port("IN") == Rect(-13000, 20000, -10000, 20300)
    assert instance.tcl() == "getcell top_view h child 0 0 parent -10.000um 20.000um"


# A via3 on a track

TRACK = Rect(0, 0, 10000, 300)


def test_via3_over_a_via2_fits():
    assert via3_fits(3000, TRACK, [3000])


@pytest.mark.parametrize("vias", [[3000, 8000], [8000, 3000]])
def test_via3_just_past_the_clearance_fits(vias):
    assert via3_fits(3000 + CLEAR, TRACK, vias)
    assert via3_fits(3000 - CLEAR, TRACK, vias)


@pytest.mark.parametrize("vias", [[3000, 8000], [8000, 3000]])
def test_via3_just_inside_the_clearance_fails(vias):
    assert not via3_fits(3000 + CLEAR - 5, TRACK, vias)
    assert not via3_fits(8000 - CLEAR + 5, TRACK, vias)


def test_via3_off_the_track_end_fails():
    assert via3_fits(VIA3_PAD // 2, TRACK, [])
    assert not via3_fits(VIA3_PAD // 2 - 5, TRACK, [])
    assert not via3_fits(10000 - VIA3_PAD // 2 + 5, TRACK, [])


# Height of a trunk connection

TRUNK = Rect(-1000, 0, -630, 20000)


@pytest.mark.parametrize("order", [1, -1])
def test_free_height_clears_the_blocked_lines(order):
    blocked = [Rect(-1000, 9800, 5000, 10170), Rect(-1000, 10600, 5000, 10970)][::order]
    height = free_height(TRUNK, -5000, blocked, [], 370)
    print(f"height {height} nm")
    for rect in blocked:
        assert height + 185 + 140 <= rect.y0 or height - 185 - 140 >= rect.y1
    # The search steps 10 nm out from the trunk's middle, 10000 nm
    assert 9800 - 140 - 185 - 10 < height <= 9800 - 140 - 185


def test_free_height_keeps_apart_from_taken_lines():
    height = free_height(TRUNK, -5000, [], [10000], 370)
    assert abs(height - 10000) == 370 + 140


def test_free_height_ignores_lines_right_of_the_trunk():
    blocked = [Rect(0, 9000, 5000, 11000)]
    assert free_height(TRUNK, -5000, blocked, [], 370) == 10000


def test_no_free_height_fails():
    blocked = [Rect(-1000, -300000, 5000, 300000)]
    with pytest.raises(ValueError, match="no free height"):
        free_height(TRUNK, -5000, blocked, [], 370)


# Own spacing of the top cell's wiring

@pytest.mark.parametrize("gap, found", [(299, 1), (300, 0)])
def test_conflict_just_past_the_metal3_spacing(gap, found):
    wiring = Wiring()
    wiring.paint("metal3", Rect(0, 0, 1000, 300), "A")
    wiring.paint("metal3", Rect(1000 + gap, 0, 2000, 300), "B")
    assert len(wiring.conflicts()) == found


def test_same_net_is_no_conflict():
    wiring = Wiring()
    wiring.paint("metal3", Rect(0, 0, 1000, 300), "A")
    wiring.paint("metal3", Rect(1100, 0, 2000, 300), "A")
    assert wiring.conflicts() == []


# The whole top cell

def test_plan_has_no_conflict(plan):
    assert plan.wiring.conflicts() == []


def test_routing_mirrors_between_the_sides(plan, views):
    # Every box of a P-side net has its mirror image on the N-side net, but
    # for the via3 that lands each top plate on its own comparator input,
    # since the comparator stacks INN one track above INP
    boxes = {(layer, rect, net) for layer, rect, net in plan.wiring.boxes}
    comparator = next(i for i in plan.instances if i.view.name == "sar10_comp")
    landings = {("TOPP", comparator.port("INP").cy), ("TOPN", comparator.port("INN").cy)}
    pairs = {"TOPP": "TOPN", "VINP": "VINN"}
    for group in range(9):
        for stem in ("B", "G", "D"):
            pairs[f"{stem}P{group}"] = f"{stem}N{group}"
    checked = 0
    unmatched = []
    for layer, rect, net in boxes:
        if net in pairs:
            if (layer, rect.mirrored(), pairs[net]) not in boxes:
                unmatched.append((layer, rect, net))
            checked += 1
    assert sorted((net, rect.cy) for layer, rect, net in unmatched if net == "TOPP") == \
        [("TOPP", comparator.port("INP").cy)] * 3
    assert [(net, rect.cy) for layer, rect, net in unmatched if (net, rect.cy) not in landings] \
        == []
    print(f"{checked} boxes of P-side nets have their mirror")
    assert checked > 100


def test_every_port_is_labelled(plan):
    ports = {text for text, layer, rect, port in plan.wiring.labels if port}
    assert ports == set(PORTS)


def test_committed_views_are_the_built_ones(plan):
    assert (ROOT / "cells" / f"{CELL}.spice").read_text() == top_schematic()
    assert (ROOT / "layout" / f"{CELL}.tcl").read_text() == \
        top_tcl(plan, CELLS, CELL, f"build/gds/{CELL}.gds")


def test_schematic_has_both_sides_of_every_group():
    text = top_schematic()
    for side in "PN":
        for group in range(9):
            assert f"XDRIVER_{side}{group} VDD VSS G{side}{group} B{side}{group} " \
                   f"sar10_driver{group}" in text
            assert f"XINPUT_{side}{group} VDD VSS D{side}{group} G{side}{group} " \
                   "sar10_driver0" in text
