"""Finger switch layout tests"""

import tomllib
from pathlib import Path

import pytest

from kiesa.layout.finger import finger_tcl, plan_finger
from kiesa.rules import read_rules

ROOT = Path(__file__).resolve().parents[1]
RULE_FILE = ROOT / "rules" / "sky130_g5v0d10v5.toml"
PREDICTIONS = ROOT / "cells" / "switch_predictions.toml"

# Tap and tap contact layers of each device
TAP = {"nfet": ("mvpsd", "mvpsc"), "pfet": ("mvnsd", "mvnsc")}
DIFFUSION = {"nfet": "mvndiff", "pfet": "mvpdiff"}


def finger_switches():
    """Return (name, device, finger width in nm, finger count) of every finger switch."""
    predictions = tomllib.loads(PREDICTIONS.read_text())
    return [(name, entry["device"].split("_")[0], round(entry["finger_width_um"] * 1000),
             entry["finger_count"])
            for name, entry in predictions.items() if entry["style"] == "finger"]


def read_tcl(text):
    """Return the painted boxes {layer: [box]} and labelled boxes {label: box} of Magic Tcl.

    A box is (x0, y0, x1, y1) in nanometres.
    """
    painted, labels = {}, {}
    box = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields[:2] == ["box", "values"]:
            if len(fields) != 6 or not all(field.endswith("um") for field in fields[2:]):
                raise ValueError(f"line {number}: garbled box {line!r}")
            box = tuple(round(float(field[:-2]) * 1000) for field in fields[2:])
            if box[2] <= box[0] or box[3] <= box[1]:
                raise ValueError(f"line {number}: empty box {line!r}")
        elif fields[:1] in (["paint"], ["label"]):
            if box is None or len(fields) < 2:
                raise ValueError(f"line {number}: {fields[0]} with no box before it")
            if fields[0] == "paint":
                painted.setdefault(fields[1], []).append(box)
            else:
                labels[fields[1]] = box
    return painted, labels


def margins(inner, outer):
    """Return the left, bottom, right and top margins of outer around inner."""
    return (inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3])


def enclosure(inner, outers):
    """Return the margins of the box of outers that holds inner with most room, or None.

    The generator draws every enclosure with one box, so one box must hold
    the inner box on its own.
    """
    holding = [margins(inner, outer) for outer in outers if min(margins(inner, outer)) >= 0]
    return max(holding, key=min, default=None)


def enclosure_misses(inner, outers, around_nm, one_direction_nm):
    """Return why outers fail to enclose inner, or an empty string.

    around_nm is the enclosure on every side, one_direction_nm the enclosure
    on both sides of one direction, as Magic's directional surround rules ask.
    """
    found = enclosure(inner, outers)
    if found is None:
        return f"no box holds {inner}"
    left, bottom, right, top = found
    if min(found) < around_nm:
        return f"margins {found} nm, under {around_nm} nm on a side"
    if min(left, right) < one_direction_nm and min(bottom, top) < one_direction_nm:
        return f"margins {found} nm, under {one_direction_nm} nm in both directions"
    return ""


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def distance(first, second):
    """Return the edge-to-edge distance of two boxes, zero where they touch or overlap."""
    along_x = max(first[0] - second[2], second[0] - first[2], 0)
    along_y = max(first[1] - second[3], second[1] - first[3], 0)
    return (along_x ** 2 + along_y ** 2) ** 0.5


@pytest.fixture(scope="module")
def rules():
    return read_rules(RULE_FILE)


@pytest.fixture(scope="module", params=finger_switches(), ids=lambda switch: switch[0])
def drawn(request, rules):
    """Return the device, painted boxes and labels of one planned finger switch."""
    name, device, finger_width, finger_count = request.param
    print(f"drawing {name}: {finger_count} x {finger_width} nm {device}")
    plan = plan_finger(rules, device, finger_width, finger_count)
    painted, labels = read_tcl(finger_tcl(rules, name, plan, f"{name}.gds"))
    return device, painted, labels


# Gate contact

def test_gate_contact_inside_the_poly_bar(drawn, rules):
    # licon.8 on every side, licon.8a on both sides of one direction
    device, painted, labels = drawn
    assert len(painted["pc"]) == 1
    contact = painted["pc"][0]
    print(f"  gate contact {contact}")
    assert enclosure_misses(contact, painted["poly"], rules.nm("poly_over_licon"),
                            rules.nm("poly_over_licon_end")) == ""


def test_gate_contact_clear_of_the_diffusion(drawn, rules):
    # licon.14
    device, painted, labels = drawn
    contact = painted["pc"][0]
    gap = min(distance(contact, box) for box in painted[DIFFUSION[device]])
    print(f"  gate contact {gap:.0f} nm from the diffusion")
    assert gap >= rules.nm("poly_licon_to_diffusion")


def test_gate_li_and_mcon_over_the_contact(drawn, rules):
    # li.5 on both sides of one direction, mcon on that li and over the contact
    device, painted, labels = drawn
    contact = painted["pc"][0]
    assert enclosure_misses(contact, painted["li"], 0, rules.nm("li_over_licon_end")) == ""
    gate_mcon = [box for box in painted["mcon"] if overlaps(box, labels["G"])]
    print(f"  gate mcon {gate_mcon}")
    assert len(gate_mcon) == 1
    assert overlaps(gate_mcon[0], contact)
    assert enclosure(gate_mcon[0], [box for box in painted["li"] if enclosure(contact, [box])])


def test_gate_metal1_over_the_mcon(drawn, rules):
    # met1.4 on every side, met1.5 on both sides of one direction
    device, painted, labels = drawn
    gate_metal = labels["G"]
    assert gate_metal in painted["metal1"]
    gate_mcon = [box for box in painted["mcon"] if overlaps(box, gate_metal)]
    assert len(gate_mcon) == 1
    print(f"  gate metal1 {gate_metal} over mcon {gate_mcon[0]}")
    assert enclosure_misses(gate_mcon[0], [gate_metal], rules.nm("met1_over_mcon"),
                            rules.nm("met1_over_mcon_end")) == ""


# Body tap

def test_body_contact_inside_the_tap(drawn, rules):
    # licon.7 on both sides of one direction
    device, painted, labels = drawn
    tap, tap_contact = TAP[device]
    assert len(painted[tap]) == 1 and len(painted[tap_contact]) == 1
    contact = painted[tap_contact][0]
    print(f"  body contact {contact} in tap {painted[tap][0]}")
    assert enclosure_misses(contact, painted[tap], 0, rules.nm("tap_over_licon_end")) == ""


def test_body_li_and_mcon_over_the_contact(drawn, rules):
    # li.5 on both sides of one direction, mcon on that li
    device, painted, labels = drawn
    contact = painted[TAP[device][1]][0]
    assert enclosure_misses(contact, painted["li"], 0, rules.nm("li_over_licon_end")) == ""
    body_mcon = [box for box in painted["mcon"] if overlaps(box, contact)]
    print(f"  body mcon {body_mcon}")
    assert len(body_mcon) == 1
    assert enclosure(body_mcon[0], [box for box in painted["li"] if enclosure(contact, [box])])


def test_body_metal1_over_the_mcon(drawn, rules):
    # met1.4 on every side, met1.5 on both sides of one direction
    device, painted, labels = drawn
    body_metal = labels["B"]
    assert body_metal in painted["metal1"]
    body_mcon = [box for box in painted["mcon"] if overlaps(box, painted[TAP[device][1]][0])]
    assert len(body_mcon) == 1
    print(f"  body metal1 {body_metal} over mcon {body_mcon[0]}")
    assert enclosure_misses(body_mcon[0], [body_metal], rules.nm("met1_over_mcon"),
                            rules.nm("met1_over_mcon_end")) == ""


# Checks of the checks

@pytest.mark.parametrize("outer, expected", [
    ((-50, -80, 220, 250), ""),
    ((-49, -80, 220, 250), "under 50 nm on a side"),
    ((-80, -50, 250, 220), ""),
    ((-80, -50, 249, 220), "under 80 nm in both directions"),
    ((-50, -50, 220, 220), "under 80 nm in both directions"),
    ((10, -80, 250, 250), "no box holds"),
])
def test_enclosure_just_inside_and_just_past(outer, expected):
    # A 170 nm contact at the origin against licon.8 and licon.8a
    print(f"contact (0, 0, 170, 170) in {outer}")
    found = enclosure_misses((0, 0, 170, 170), [outer], 50, 80)
    assert (expected in found) if expected else found == ""


def test_enclosure_takes_the_box_with_most_room():
    contact = (0, 0, 170, 170)
    tight, roomy = (-10, -10, 180, 180), (-100, -100, 270, 270)
    for outers in ([tight, roomy], [roomy, tight]):
        print(f"contact in {outers}")
        assert enclosure(contact, outers) == (100, 100, 100, 100)


@pytest.mark.parametrize("text", [
    "paint poly\n",
    "box values 0um 0um 1um\npaint poly\n",
    "box values 0 0 1 1\npaint poly\n",
    "box values 0um 0um 0um 1um\npaint poly\n",
    "box values 0um 0um 1um 1um\npaint\n",
])
def test_garbled_tcl_fails(text):
    print(f"Tcl {text!r}")
    with pytest.raises(ValueError):
        read_tcl(text)
