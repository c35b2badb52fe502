"""Contact and strap resistance tests"""

import re
from pathlib import Path

import klayout.db as klayout
import pytest

from kiesa.contacts import (ContactError, Resistances, cut_count, extracted_terminal_ohm,
                            finger_terminals, magic_resistances, series)
from kiesa.corners import Corner
from kiesa.fit import read_fit
from kiesa.kit import magic_tech
from kiesa.layout.finger import plan_finger
from kiesa.rules import read_rules
from kiesa.switches import read_design, size_finger_switch

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RULES = ROOT / "rules" / "sky130_g5v0d10v5.toml"
PREDICTIONS = ROOT / "cells" / "switch_predictions.toml"

# Share of the Kiesa term that the rc extraction may differ by
EXTRACTION_LIMIT_PCT = 15


def test_resistances_of_the_three_corners():
    # Magic tech file, extract style ngspice: variants (), (hrhc) and (lrhc)
    print("contact and sheet resistances of nfet and pfet at each corner")
    nfet = {res: magic_resistances("nfet", res) for res in ("typical", "high", "low")}
    assert (nfet["typical"].contact, nfet["high"].contact, nfet["low"].contact) == (185, 280, 95)
    assert nfet["typical"].mcon == 9.3 and nfet["typical"].via1 == 4.5
    assert nfet["typical"].diffusion_sheet == 114 and nfet["typical"].met1_sheet == 0.125
    assert magic_resistances("pfet", "typical").contact == 585
    assert magic_resistances("pfet", "high").diffusion_sheet == 228
    for name in ("contact", "mcon", "via1", "diffusion_sheet", "met1_sheet", "met2_sheet"):
        assert getattr(nfet["low"], name) < getattr(nfet["typical"], name) \
            < getattr(nfet["high"], name), name


@pytest.mark.parametrize("device, res, message", [
    ("nfet", "hot", "unknown resistance corner"),
    ("nokit", "typical", "unknown device"),
])
def test_unknown_corner_or_device_fails(device, res, message):
    with pytest.raises(ContactError, match=message):
        magic_resistances(device, res)


def test_tech_file_without_extraction_fails():
    print("reading a tech file with its extract section cut out")
    text = magic_tech().read_text()
    cut = re.sub(r"^extract\b.*?^end\b", "", text, flags=re.MULTILINE | re.DOTALL)
    with pytest.raises(ContactError, match="no extract section"):
        magic_resistances("nfet", "typical", cut)


def test_tech_file_with_a_garbled_contact_fails():
    # A contact value that is not a number leaves the layer without a value
    text = magic_tech().read_text()
    garbled = re.sub(r"(contact mvndc,mvnsc,mvndic\s+)185000", r"\1ohms", text)
    assert garbled != text
    with pytest.raises(ContactError, match="no contact resistance for mvndc"):
        magic_resistances("nfet", "typical", garbled)


def test_cut_count_just_inside_and_just_past():
    # 14 cuts of 170 nm with 13 spaces of 170 nm need 4590 nm
    print("contact cuts in boxes of 4590 and 4589 nm")
    assert cut_count(4590, "contact") == 14
    assert cut_count(4589, "contact") == 13
    # via1 keeps a 55 nm border: 7 cuts of 150 nm, 6 spaces of 170 nm
    assert cut_count(2180, "via1") == 7
    assert cut_count(2179, "via1") == 6
    with pytest.raises(ContactError, match="holds no cut"):
        cut_count(100, "mcon")
    with pytest.raises(ContactError, match="unknown cut kind"):
        cut_count(4590, "via2")


def test_cut_counts_equal_the_drawn_cuts():
    # Magic writes the cut arrays into the GDS, so the count is read back
    import tomllib

    rules = read_rules(RULES)
    predictions = tomllib.loads(PREDICTIONS.read_text())
    fingers = {name: entry for name, entry in predictions.items() if entry["style"] == "finger"}
    assert fingers
    for name, entry in fingers.items():
        device = "nfet" if entry["device"].startswith("nfet") else "pfet"
        width = round(entry["finger_width_um"] * 1000)
        plan = plan_finger(rules, device, width, entry["finger_count"])
        layout = klayout.Layout()
        layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
        top = layout.top_cell()
        contact_length = width - 2 * rules.nm("diffusion_over_licon_end")
        for layer, kind in (((66, 44), "contact"), ((67, 44), "mcon"), ((68, 44), "via1")):
            boxes = [box for box in top.begin_shapes_rec(layout.layer(*layer)).each()]
            region = klayout.Region(top.begin_shapes_rec(layout.layer(*layer)))
            for index in range(plan.finger_count + 1):
                centre = plan.contact_left(rules, index) + rules.nm("licon_width") // 2
                if kind == "via1":
                    bottom, top_edge = plan.via_span(rules, index)
                    expected = cut_count(top_edge - bottom, kind)
                else:
                    bottom, top_edge = 0, width
                    expected = cut_count(contact_length, kind)
                column = region & klayout.Region(klayout.Box(centre - 50, bottom, centre + 50,
                                                             top_edge))
                print(f"{name} strip {index} {kind}: {column.count()} drawn, {expected} counted")
                assert column.count() == expected, (name, index, kind)
            assert boxes


def test_finger_terminals_against_hand_calculation():
    # sw_nfet_finger_r400: 2 fingers of 5.45 um, strips S D S, typical corner
    # Contacts along 5.33 um: 16 licon (340 nm pitch) and 15 mcon (360 nm);
    # via1 columns of 2.435 um: 7 cuts (320 nm pitch, 55 nm border).
    # Drain, the inner strip with all the current:
    #   185/16 + 9.3/15 + 4.5/7 + 114 x 0.055/(2 x 5.45) = 11.5625 + 0.62
    #   + 0.642857 + 0.575229; metal1 0.125 x 3.015^3/(3 x 0.26 x 5.45^2)
    #   = 0.147871; metal2 bus 0.125 x 1.56/(3 x 2.555) = 0.025440
    #   = 13.573897 ohm
    # Source, two end strips with half the current each, so each counts 1/4:
    #   2 x 1/4 x (11.5625 + 0.62 + 0.642857 + 114 x 0.055/5.45 + 0.147871)
    #   + 0.025440 = 7.087282 ohm
    print("terminals of two 5.45 um fingers at the typical corner")
    rules = read_rules(RULES)
    plan = plan_finger(rules, "nfet", 5450, 2)
    source, drain = finger_terminals(rules, plan)
    resistances = magic_resistances("nfet", "typical")
    print(f"source {source.value(resistances):.6f} ohm, drain {drain.value(resistances):.6f} ohm")
    assert drain.value(resistances) == pytest.approx(13.573897, rel=1e-5)
    assert source.value(resistances) == pytest.approx(7.087282, rel=1e-5)


def test_series_expression_equals_its_value():
    # The bench's expression of kit parameters gives the same ohms
    print("evaluating a terminal expression with the kit's typical values")
    rules = read_rules(RULES)
    source, _ = finger_terminals(rules, plan_finger(rules, "nfet", 5450, 2))
    values = {"rcn": 182.0, "rcl1": 9.3, "rcvia": 4.5, "rdn_hv": 114.0, "rm1": 0.125,
              "rm2": 0.125}
    resistances = Resistances(182.0, 9.3, 4.5, 114.0, 0.125, 0.125)
    expression = source.expression("nfet")
    assert eval(expression, {}, values) == pytest.approx(source.value(resistances), rel=1e-5)
    with pytest.raises(ContactError, match="unknown quantity"):
        series(copper=1.0)


def test_sizing_picks_the_same_worst_corner_in_both_orders():
    print("sizing sw_nfet_finger_r400 with the corners in two orders")
    rules = read_rules(RULES)
    fit = read_fit(ROOT / "data" / "device_fit.toml")
    sizing, entries = read_design(ROOT / "design" / "switches.toml")
    entry = next(e for e in entries if e["style"] == "finger" and e["target_ohm"] == 400)
    slow = Corner("ss_2v5_125c", "ss", 2.5, 125, "high")
    fast = Corner("ff_3v6_m40c", "ff", 3.6, -40, "low")
    first = size_finger_switch(entry, sizing, rules, fit, [slow, fast])
    second = size_finger_switch(entry, sizing, rules, fit, [fast, slow])
    assert first.worst_corner == second.worst_corner == "ss_2v5_125c"
    assert first.finger_count == second.finger_count
    assert first.finger_width_nm == second.finger_width_nm
    goal = 400 * (1 - sizing["design_margin_pct"] / 100)
    assert max(first.predicted_ohm.values()) <= goal


def test_contacts_make_the_switch_wider():
    # Sized on its channel alone the switch would be narrower
    print("channel and total Ron of sw_nfet_finger_r400 at ss_2v5_125c")
    import tomllib

    entry = tomllib.loads(PREDICTIONS.read_text())["sw_nfet_finger_r400"]
    channel = entry["channel_ohm"]["ss_2v5_125c"]
    total = entry["predicted_ohm"]["ss_2v5_125c"]
    print(f"channel {channel} ohm, total {total} ohm")
    assert 0.02 < (total - channel) / total < 0.15


def test_extracted_terminal_against_hand_calculation():
    # 10 ohm to a node, then 20 ohm to each of two shorted terminals: 10 + 10
    print("reducing a small rc netlist")
    assert extracted_terminal_ohm(CASES / "rc_terminal.spice", "S") == pytest.approx(20.0)
    # 30 and 60 ohm to two shorted terminals in parallel
    assert extracted_terminal_ohm(CASES / "rc_terminal.spice", "D") == pytest.approx(20.0)


@pytest.mark.parametrize("case, port, message", [
    ("rc_terminal_garbled.spice", "S", "garbled resistor"),
    ("rc_terminal_open.spice", "S", "no wire path"),
    ("rc_terminal.spice", "G", "no wire resistor"),
    ("no_such_netlist.spice", "S", "no extracted netlist"),
])
def test_garbled_or_open_netlist_fails(case, port, message):
    with pytest.raises(ContactError, match=message):
        extracted_terminal_ohm(CASES / case, port)


@pytest.fixture(scope="module")
def rc_netlist():
    """Extract sw_nfet_finger_r400 with wire resistance, as signoff/switches_rc.toml does."""
    import subprocess

    print("extracting sw_nfet_finger_r400 with wire resistance")
    done = subprocess.run(["signoff", "extract", "signoff/switches_rc.toml",
                           "sw_nfet_finger_r400"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return ROOT / "build" / "extracted" / "sw_nfet_finger_r400.spice"


def _extraction_against_kiesa(netlist, port):
    """Magic's rc terminal resistance of sw_nfet_finger_r400 and Kiesa's term."""
    import tomllib

    rules = read_rules(RULES)
    entry = tomllib.loads(PREDICTIONS.read_text())["sw_nfet_finger_r400"]
    plan = plan_finger(rules, "nfet", round(entry["finger_width_um"] * 1000),
                       entry["finger_count"])
    source, drain = finger_terminals(rules, plan)
    kiesa = (source if port == "S" else drain).value(magic_resistances("nfet", "typical"))
    magic = extracted_terminal_ohm(netlist, port)
    print(f"{port}: Magic {magic:.3f} ohm, Kiesa {kiesa:.3f} ohm")
    return magic, kiesa


def test_rc_extraction_of_the_inner_strip_matches_the_contact_term(rc_netlist):
    # The drain of sw_nfet_finger_r400 is one inner strip
    magic, kiesa = _extraction_against_kiesa(rc_netlist, "D")
    assert abs(magic - kiesa) / kiesa * 100 < EXTRACTION_LIMIT_PCT


def test_rc_extraction_of_the_end_strips_matches_the_contact_term(rc_netlist):
    # The source of sw_nfet_finger_r400 is its two end strips
    magic, kiesa = _extraction_against_kiesa(rc_netlist, "S")
    assert abs(magic - kiesa) / kiesa * 100 < EXTRACTION_LIMIT_PCT
