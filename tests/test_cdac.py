"""Capacitor array tests"""

import itertools
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from kiesa import cdac
from kiesa.kit import magic_tech
from kiesa.layout import cdac as layout
from kiesa.rules import magic_statements, magic_values

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "cdac_missing_msb_unit.patch"

# Drawn unit of the routing bound, 1.4292 um rounded up to the grid
SIDE_NM = 1430
PITCH_NM = SIDE_NM + 1480

PORTS = ("TOPP TOPN DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 "
         "DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 VSS")


@pytest.fixture(scope="module")
def placement():
    print("placing one side of 16 x 32 sites")
    return cdac.place_side()


@pytest.fixture(scope="module")
def geometry(placement):
    print(f"drawing the array with a {SIDE_NM} nm unit")
    return layout.draw_array(SIDE_NM, placement)


# Placement

def test_every_group_has_its_units(placement):
    for group in range(9):
        assert len(cdac.group_sites(placement, group)) == 2 ** group
    assert len(cdac.group_sites(placement, cdac.DUMMY)) == 1


def test_no_site_is_used_twice(placement):
    sites = list(placement)
    assert len(sites) == len(set(sites)) == 512
    assert set(sites) == set(itertools.product(range(16), range(32)))


def test_every_centroid_is_at_the_centre(placement):
    for group in range(1, 9):
        assert cdac.centroid(cdac.group_sites(placement, group)) == (7.5, 15.5), group
    lone = cdac.group_sites(placement, 0) + cdac.group_sites(placement, cdac.DUMMY)
    assert cdac.centroid(lone) == (7.5, 15.5)


def test_lone_units_sit_at_the_row_ends(placement):
    # A lone unit lands its via2 beside the end dummy on its plate
    print("mixed rows:", [[placement[(column, row)] for column in range(16)] for row in (15, 16)])
    assert [placement[(column, 16)] for column in (0, 15)] == [0, 1]
    assert [placement[(column, 15)] for column in (0, 15)] == [1, cdac.DUMMY]


def test_check_placement_finds_lone_units_off_partner(placement):
    # The unit group trades places with a unit of group 4 seven sites inward
    broken = dict(placement)
    broken[(0, 16)], broken[(7, 16)] = broken[(7, 16)], broken[(0, 16)]
    with pytest.raises(ValueError, match=r"group \(0, 'dummy'\) has its centroid"):
        cdac.check_placement(broken, 16, 32)


def test_groups_of_two_or_more_are_point_symmetric(placement):
    for group in range(1, 9):
        sites = set(cdac.group_sites(placement, group))
        assert sites == {(15 - column, 31 - row) for column, row in sites}
        assert cdac.centroid(sites) == (7.5, 15.5)


def test_msb_takes_every_other_row(placement):
    rows = sorted({row for column, row in cdac.group_sites(placement, 8)})
    distance = {row: row - 16 if row >= 16 else 15 - row for row in range(32)}
    assert rows == [row for row in range(32) if distance[row] % 2 == 1]


def test_check_placement_passes_the_placement(placement):
    cdac.check_placement(placement, 16, 32)


def test_check_placement_finds_a_missing_unit(placement):
    broken = dict(placement)
    site = cdac.group_sites(broken, 8)[0]
    broken[site] = 7
    with pytest.raises(ValueError, match="units"):
        cdac.check_placement(broken, 16, 32)


def test_check_placement_finds_an_offset_centroid(placement):
    # Swap the lower unit of group 1 with an MSB unit in the top row
    broken = dict(placement)
    low = min(cdac.group_sites(broken, 1), key=lambda site: site[1])
    high = max(cdac.group_sites(broken, 8), key=lambda site: site[1])
    broken[low], broken[high] = 8, 1
    with pytest.raises(ValueError, match="centroid"):
        cdac.check_placement(broken, 16, 32)


def test_check_placement_finds_a_short_grid(placement):
    broken = dict(placement)
    del broken[(0, 0)]
    with pytest.raises(ValueError, match="sites placed"):
        cdac.check_placement(broken, 16, 32)


@pytest.mark.parametrize("columns, rows", [(12, 32), (16, 24), (1, 32), (16, 2), (0, 0)])
def test_place_side_refuses_other_grids(columns, rows):
    with pytest.raises(ValueError, match="power-of-two"):
        cdac.place_side(columns, rows)


def test_smaller_grid_keeps_the_rules():
    print("placing a side of 8 x 16 sites")
    placement = cdac.place_side(8, 16)
    cdac.check_placement(placement, 8, 16)


# Unit side

@pytest.mark.parametrize("side_um, nm", [(1.2617, 1265), (1.265, 1265), (1.26501, 1270),
                                         (1.26, 1260)])
def test_unit_side_rounds_up_to_the_grid(side_um, nm):
    assert cdac.unit_side_nm(SimpleNamespace(side_um=side_um)) == nm


def test_unit_side_off_the_grid_is_refused(placement):
    with pytest.raises(ValueError, match="grid"):
        layout.draw_array(1262, placement)


@pytest.mark.parametrize("side_nm, message", [(795, "contact at one edge"),
                                               (1185, "metal2 line")])
def test_too_small_a_unit_is_refused(placement, side_nm, message):
    with pytest.raises(ValueError, match=message):
        layout.draw_array(side_nm, placement)


def test_smallest_unit_with_room_for_its_lines(placement):
    # 1190 nm leaves exactly met2.2 between the middle line and the one beside it
    print("drawing the array with a 1190 nm unit")
    assert len(layout.draw_array(1190, placement).units) == 1224


# Kit rules

def test_rules_match_the_kit():
    statements = magic_statements(magic_tech("sky130A").read_text(errors="replace"))
    for name, (value, kit_rule) in layout.RULES.items():
        print(f"{name}: {value} nm against {kit_rule}")
        assert value / 1000 in magic_values(statements, kit_rule), name


# Layout

def test_units_and_ring(geometry):
    binary = [unit for unit in geometry.units if unit.kind == "binary"]
    ends = [unit for unit in geometry.units if unit.kind == "end"]
    ring = [unit for unit in geometry.units if unit.kind == "ring"]
    assert len(binary) == 1024
    assert len(ends) == 2 * 2 * 32
    assert len(ring) == 2 * 2 * 18
    assert len({unit.name for unit in geometry.units}) == len(geometry.units)


def test_end_dummies_tie_both_plates(geometry):
    # Lone units hold the end dummy beside them on their plate, other centre
    # dummies lie on VSS and ring dummies on the plate of their row
    ends = {(unit.side, unit.row, unit.column): unit for unit in geometry.units
            if unit.kind == "end"}
    assert all(unit.top == unit.bottom for unit in ends.values())
    assert ends[("P", 16, -1)].bottom == "DP0" and ends[("P", 16, 16)].bottom == "DP1"
    assert ends[("P", 15, -1)].bottom == "DP1" and ends[("P", 15, 16)].bottom == "VSS"
    assert ends[("N", 0, -1)].bottom == "DN8" and ends[("N", 0, 16)].bottom == "VSS"


def test_physical_centroids_at_the_side_centre(geometry):
    for side in ("P", "N"):
        units = [unit for unit in geometry.units if unit.side == side and unit.kind == "binary"]
        xs = [unit.x for unit in units if unit.row == 0]
        centre = ((min(xs) + max(xs) + SIDE_NM) / 2, 31 * PITCH_NM / 2 + SIDE_NM / 2)
        for groups in [(group,) for group in range(1, 9)] + [(0, cdac.DUMMY)]:
            members = [unit for unit in units if unit.group in groups]
            x = sum(unit.x + SIDE_NM / 2 for unit in members) / len(members)
            y = sum(unit.y + SIDE_NM / 2 for unit in members) / len(members)
            assert abs(x - centre[0]) < 1e-6 and abs(y - centre[1]) < 1e-6, groups


def test_capm_spacing(geometry):
    # Every unit keeps capm.11 + capm.3 from every other, whatever their plates
    assert layout.UNIT_GAP == 1340 + 140
    boxes = [(unit.x, unit.y, unit.x + SIDE_NM, unit.y + SIDE_NM) for unit in geometry.units]
    for a, b in itertools.combinations(boxes, 2):
        dx = max(a[0] - b[2], b[0] - a[2], 0)
        dy = max(a[1] - b[3], b[1] - a[3], 0)
        if dx > 3000 or dy > 3000:
            continue
        assert max(dx, dy) >= layout.UNIT_GAP, (a, b)


def test_sides_mirror_each_other(geometry):
    p = {(unit.group, unit.row, unit.column): unit.x for unit in geometry.units
         if unit.side == "P"}
    n = {(unit.group, unit.row, unit.column): unit.x for unit in geometry.units
         if unit.side == "N"}
    assert p.keys() == n.keys()
    assert all(n[key] == -p[key] - SIDE_NM for key in p)


def test_boxes_on_the_grid(geometry):
    for box in geometry.boxes():
        assert all(value % 5 == 0 for value in (box.x0, box.y0, box.x1, box.y1)), box
        assert box.x1 > box.x0 and box.y1 > box.y0, box


def test_every_port_is_labelled_on_metal(geometry):
    labelled = {text for text, box in geometry.labels}
    assert labelled == set(PORTS.split())
    assert all(box.layer.startswith("metal") for _, box in geometry.labels)


def test_mixed_routes_stay_under_the_plates():
    # Only the outermost block's line runs on the strip's side, sign 1 up
    upper = layout.mixed_routes(5, 1, 545, 510)
    assert [(route.layer, route.offset) for route in upper] == [
        ("metal2", 545), ("metal2", 0), ("metal2", -545), ("metal1", -545), ("metal1", 0)]
    assert [route.outer for route in upper] == [545, 0, -545, 1565, 1055]
    assert [route.jog for route in upper] == [0, 0, 0, 1, 0]
    lower = layout.mixed_routes(5, -1, 545, 510)
    assert [route.outer for route in lower] == [-545, 0, 545, -1565, -1055]
    assert layout.mixed_routes(2, 1, 545, 510) == upper[:2]


def test_contacts_face_the_strip_of_their_pair():
    # Row 0 shares its strip with row 1 in the gap above it
    assert layout.contact_height(SIDE_NM, 0) == SIDE_NM - 240
    assert layout.contact_height(SIDE_NM, 1) == 240


def test_mixed_routes_refuse_a_sixth_block():
    with pytest.raises(ValueError, match="room under its plates"):
        layout.mixed_routes(6, 1, 545, 510)


# Views

def test_schematic(geometry):
    text = cdac.cdac_schematic(geometry, SIDE_NM)
    lines = text.splitlines()
    assert lines[0].startswith("* Generated by kiesa build cdac")
    assert f".subckt sar10_cdac {PORTS}" in lines
    instances = [line for line in lines if line.startswith("X")]
    assert len(instances) == len(geometry.units)
    assert all(line.endswith("sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43")
               for line in instances)
    assert sum(1 for line in instances if line.split()[1:3] == ["TOPP", "DP8"]) == 256
    assert sum(1 for line in instances if line.split()[1:3] == ["TOPN", "DN0"]) == 1
    assert sum(1 for line in instances if line.split()[1:3] == ["TOPP", "VSS"]) == 1
    assert sum(1 for line in instances if line.split()[1:3] == ["DP8", "DP8"]) == 16
    assert " m=" not in text


def test_tcl_has_one_block_a_unit(geometry):
    text = layout.cdac_tcl(geometry, "sar10_cdac", "build/gds/sar10_cdac.gds")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by kiesa build cdac")
    starts = [index for index, line in enumerate(lines) if line.startswith("# unit ")]
    assert len(starts) == len(geometry.units)
    for index in starts:
        assert lines[index + 2] == "paint mimcap" and lines[index + 4] == "paint mimcc"
    assert sum(1 for line in lines if line == "paint mimcap") == len(geometry.units)


def test_committed_views_are_current(tmp_path):
    print("rebuilding the views in a scratch root")
    for folder in ("cells", "layout"):
        (tmp_path / folder).mkdir()
    cdac.build_cdac(tmp_path, ROOT / "design" / "sar10.toml", ROOT / "data" / "mim_fit.toml")
    for name in ("cells/sar10_cdac.spice", "layout/sar10_cdac.tcl"):
        assert (tmp_path / name).read_text() == (ROOT / name).read_text(), name


def test_fault_patch_removes_one_msb_unit(tmp_path):
    if not shutil.which("patch"):
        pytest.fail("patch is not installed, so the fault cannot be applied")
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "sar10_cdac.tcl", tmp_path / "layout")
    result = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    before = (ROOT / "layout" / "sar10_cdac.tcl").read_text()
    after = (tmp_path / "layout" / "sar10_cdac.tcl").read_text()
    assert before.count("paint mimcap") - after.count("paint mimcap") == 1
    assert before.count("group DP8,") - after.count("group DP8,") == 1
    assert FAULT.read_text().startswith("This is a deliberate test bug:")


def test_main_refuses_a_missing_design(tmp_path, capsys):
    assert cdac.main(["--root", str(tmp_path)]) == 1
    assert "no design file" in capsys.readouterr().err


def test_main_refuses_an_unknown_kit(tmp_path, capsys):
    design = (ROOT / "design" / "sar10.toml").read_text().replace('kit = "sky130A"',
                                                                  'kit = "nokit"')
    (tmp_path / "sar10.toml").write_text(design)
    assert cdac.main(["--root", str(tmp_path), "--design", str(tmp_path / "sar10.toml"),
                      "--mim-fit", str(ROOT / "data" / "mim_fit.toml")]) == 1
    assert "nokit" in capsys.readouterr().err


# Wiring of the extracted netlist

def test_wiring_split():
    split = cdac.wiring_split((CASES / "cdac_extracted.spice").read_text())
    assert split["top_ground"] == pytest.approx(3.0)
    assert split["top_top"] == pytest.approx(0.25)
    assert split["top_bottom"] == pytest.approx(0.5)
    assert split["bottom"] == pytest.approx(12.0)


def test_wiring_split_order_of_terminals():
    one = cdac.wiring_split(".subckt a TOPP DP8 VSS\nCw0 TOPP DP8 2e-15\nCw1 VSS TOPP 1e-15\n")
    two = cdac.wiring_split(".subckt a TOPP DP8 VSS\nCw0 DP8 TOPP 2e-15\nCw1 TOPP VSS 1e-15\n")
    assert one == two == {"top_ground": pytest.approx(1.0), "top_top": 0.0,
                          "top_bottom": pytest.approx(2.0), "bottom": 0.0}


@pytest.mark.parametrize("name, message", [
    ("cdac_extracted_garbled.spice", "cannot read the value"),
    ("cdac_extracted_no_wiring.spice", "no wiring capacitor"),
    ("cdac_extracted_negative.spice", "not a finite positive"),
    ("cdac_extracted_no_subckt.spice", "no .subckt"),
])
def test_wiring_split_refuses_bad_netlists(name, message):
    with pytest.raises(ValueError, match=message):
        cdac.wiring_split((CASES / name).read_text())


def test_main_wiring_refuses_a_missing_netlist(tmp_path, capsys):
    assert cdac.main(["--wiring", str(tmp_path / "none.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err


def test_main_wiring_prints_per_unit(capsys):
    # Top plate: 3.0 + 0.25 + 0.5 fF over 1024 units
    assert cdac.main(["--wiring", str(CASES / "cdac_extracted.spice")]) == 0
    out = capsys.readouterr().out
    assert "total" in out and "15.75 fF" in out
    assert "top plate        3.75 fF   0.0037 fF per binary unit" in out


def test_build_refuses_a_route_extracted_from_another_unit(tmp_path, capsys):
    # 1.425 um is one grid step off the 1.43 um unit that the wiring sizes
    design = (ROOT / "design" / "sar10.toml").read_text()
    assert "route_side_um = 1.43\n" in design
    (tmp_path / "sar10.toml").write_text(design.replace("route_side_um = 1.43\n",
                                                        "route_side_um = 1.425\n"))
    assert cdac.main(["--root", str(tmp_path), "--design", str(tmp_path / "sar10.toml"),
                      "--mim-fit", str(ROOT / "data" / "mim_fit.toml")]) == 1
    assert "extracted from a 1.425 um unit" in capsys.readouterr().err


def test_build_draws_another_unit_when_told(tmp_path):
    print("drawing a 1.425 um unit in a scratch root")
    for folder in ("cells", "layout"):
        (tmp_path / folder).mkdir()
    cdac.build_cdac(tmp_path, ROOT / "design" / "sar10.toml", ROOT / "data" / "mim_fit.toml",
                    side_nm=1425)
    assert "w=1.425 l=1.425" in (tmp_path / "cells" / "sar10_cdac.spice").read_text()
    with pytest.raises(ValueError, match="multiple of 5 nm"):
        cdac.build_cdac(tmp_path, ROOT / "design" / "sar10.toml",
                        ROOT / "data" / "mim_fit.toml", side_nm=1427)


def test_top_plate_wiring_within_the_routing_budget():
    # The unit was sized so that routing stays below 5 % of a unit. The
    # wiring that loads the top plates, to VSS, to the other top plate and to
    # the bottom plates, is what that budget protects.
    from kiesa.mim import read_mim_fit
    from kiesa.sizing import read_design, size_unit_capacitor

    netlist = ROOT / "build" / "extracted" / "sar10_cdac.spice"
    assert netlist.is_file(), f"{netlist} is not extracted; run make test first"
    design = read_design(ROOT / "design" / "sar10.toml")
    unit = size_unit_capacitor(design, read_mim_fit(ROOT / "data" / "mim_fit.toml"))
    per_unit = cdac.top_plate_wiring(cdac.wiring_split(netlist.read_text())) / 1024
    budget = design["unit_capacitor"]["routing_fraction_max"] * unit.winner.capacitance_ff
    print(f"top-plate wiring {per_unit:.4f} fF a unit against {budget:.4f} fF")
    assert per_unit <= budget


# Neighbours of every unit

def test_every_unit_sees_the_array_gap_on_every_side():
    text = (ROOT / "layout" / "sar10_cdac.tcl").read_text()
    checked = layout.check_neighbours(text, layout.UNIT_GAP)
    print(f"{checked} units see {layout.UNIT_GAP} nm to each of their four neighbours")
    assert checked == 1024


def test_neighbours_of_a_small_array():
    text = (CASES / "cdac_neighbours_good.tcl").read_text()
    assert layout.check_neighbours(text, 1480) == 4
    gaps = layout.neighbour_gaps(layout.read_units(text))
    assert set(gaps.values()) == {(1480, 1480, 1480, 1480)}


@pytest.mark.parametrize("name, unit, gaps", [
    # One unit 5 nm to the right: 1485 on its left, 1475 on its right
    ("cdac_neighbours_shifted.tcl", "XP0_1", (1485, 1475, -1480, -1480)),
    # The ring column 3.6 um out, as the array was first drawn
    ("cdac_neighbours_far_ring.tcl", "XP0_0", (3600, 1480, 1480, 1480)),
    # No dummy beside the unit
    ("cdac_neighbours_no_dummy.tcl", "XP0_0", (None, 1480, 1480, 1480)),
])
def test_neighbours_off_the_gap_fail(name, unit, gaps):
    text = (CASES / name).read_text()
    found = layout.neighbour_gaps(layout.read_units(text))
    print(f"{name}: {unit} sees {found[unit]}")
    assert found[unit] == gaps
    with pytest.raises(ValueError, match=unit):
        layout.check_neighbours(text, 1480)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_neighbour_wins_in_either_order(order):
    # Two dummies face the left edge, at 1480 and at 1000 nm
    units = {"XP0_0": (True, (0, 0, 1430, 1430)),
             "XR0": (False, (-2910, 0, -1480, 1430)),
             "XR1": (False, (-2430, 0, -1000, 1430))}
    units = dict(list(units.items())[::order])
    assert layout.neighbour_gaps(units)["XP0_0"][0] == 1000


@pytest.mark.parametrize("name, message", [
    ("cdac_neighbours_garbled.tcl", "does not paint one mimcap box"),
    ("cdac_neighbours_empty.tcl", "draws no unit"),
    ("cdac_neighbours_ring_only.tcl", "no binary unit"),
])
def test_neighbours_of_a_bad_tcl_fail(name, message):
    with pytest.raises(ValueError, match=message):
        layout.check_neighbours((CASES / name).read_text(), 1480)
