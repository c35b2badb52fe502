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

# Drawn unit of the routing bound, 1.2617 um rounded up to the grid
SIDE_NM = 1265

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
    for group in list(range(9)) + [cdac.DUMMY]:
        column, row = cdac.centroid(cdac.group_sites(placement, group))
        assert abs(column - 7.5) <= 0.5 and abs(row - 15.5) <= 0.5, group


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


def test_too_small_a_unit_is_refused(placement):
    with pytest.raises(ValueError, match="metal2 line"):
        layout.draw_array(500, placement)


# Kit rules

def test_rules_match_the_kit():
    statements = magic_statements(magic_tech("sky130A").read_text(errors="replace"))
    for name, (value, kit_rule) in layout.RULES.items():
        print(f"{name}: {value} nm against {kit_rule}")
        assert value / 1000 in magic_values(statements, kit_rule), name


# Layout

def test_units_and_ring(geometry):
    binary = [unit for unit in geometry.units if unit.kind == "binary"]
    ring = [unit for unit in geometry.units if unit.kind == "ring"]
    assert len(binary) == 1024
    assert len(ring) == 2 * (2 * 17) + 2 * 32
    assert len({unit.name for unit in geometry.units}) == len(geometry.units)


def test_physical_centroids_at_the_side_centre(geometry):
    pitch_x = SIDE_NM + 840
    pitch_y = SIDE_NM + 1480
    for side in ("P", "N"):
        units = [unit for unit in geometry.units if unit.side == side]
        xs = [unit.x for unit in units if unit.row == 0]
        centre = ((min(xs) + max(xs) + SIDE_NM) / 2, 31 * pitch_y / 2 + SIDE_NM / 2)
        for group in list(range(9)) + [cdac.DUMMY]:
            members = [unit for unit in units if unit.group == group]
            x = sum(unit.x + SIDE_NM / 2 for unit in members) / len(members)
            y = sum(unit.y + SIDE_NM / 2 for unit in members) / len(members)
            assert abs(x - centre[0]) <= pitch_x / 2 and abs(y - centre[1]) <= pitch_y / 2
            if group != cdac.DUMMY and group > 0:
                assert abs(x - centre[0]) < 1e-6 and abs(y - centre[1]) < 1e-6


def test_capm_spacing(geometry):
    # Units on one plate keep capm.2a, units on different plates capm.11 + capm.3
    boxes = [(unit.x, unit.y, unit.x + SIDE_NM, unit.y + SIDE_NM, unit.bottom, unit.row)
             for unit in geometry.units]
    for a, b in itertools.combinations(boxes, 2):
        dx = max(a[0] - b[2], b[0] - a[2], 0)
        dy = max(a[1] - b[3], b[1] - a[3], 0)
        if dx > 3000 or dy > 3000:
            continue
        gap = max(dx, dy)
        assert gap >= 840, (a, b)
        if a[4] != b[4] or a[5] != b[5]:
            assert gap >= 1480 or "VSS" == a[4] == b[4], (a, b)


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
    upper = layout.mixed_routes(5, 1, 545, 510)
    assert [(route.layer, route.offset) for route in upper] == [
        ("metal2", 0), ("metal2", -545), ("metal2", 545), ("metal1", 545), ("metal1", -545)]
    assert [route.outer for route in upper] == [0, -545, 545, 1055, 1565]
    lower = layout.mixed_routes(5, -1, 545, 510)
    assert [route.outer for route in lower] == [0, 545, -545, -1055, -1565]
    assert layout.mixed_routes(2, 1, 545, 510) == upper[:2]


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
    assert all(line.endswith("sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265")
               for line in instances)
    assert sum(1 for line in instances if line.split()[1:3] == ["TOPP", "DP8"]) == 256
    assert sum(1 for line in instances if line.split()[1:3] == ["TOPN", "DN0"]) == 1
    assert sum(1 for line in instances if line.split()[1:3] == ["TOPP", "VSS"]) == 1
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
    assert cdac.main(["--wiring", str(CASES / "cdac_extracted.spice")]) == 0
    out = capsys.readouterr().out
    assert "total" in out and "15.75 fF" in out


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
    split = cdac.wiring_split(netlist.read_text())
    per_unit = (split["top_ground"] + split["top_top"] + split["top_bottom"]) / 1024
    budget = design["unit_capacitor"]["routing_fraction_max"] * unit.winner.capacitance_ff
    print(f"top-plate wiring {per_unit:.4f} fF a unit against {budget:.4f} fF")
    assert per_unit <= budget
