"""Comparator layout tests"""

import dataclasses
import re
from pathlib import Path

import pytest

from kiesa.comparator import CONNECTIONS, Device, read_devices
from kiesa.layout.comparator import (PAIRS, PARTNER, TRACKS, comparator_tcl, plan_row,
                                     symmetric_spans)
from kiesa.sizing import read_design

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sar10.toml"
CASES = ROOT / "tests" / "cases"
CELL = "sar10_comp"

# Tap and tap contact layers of each device
TAP = {"nfet": ("mvpsd", "mvpsc"), "pfet": ("mvnsd", "mvnsc")}
DIFFUSION = {"nfet": "mvndiff", "pfet": "mvpdiff"}
OTHER_KIND = {"nfet": "pfet", "pfet": "nfet"}

# The same node of the other side, for the nets of the signal path
OTHER_SIDE = {**dict(PAIRS), **{n: p for p, n in PAIRS}}

# Comment that opens the painting of one unit
UNIT_HEADER = re.compile(r"# (\w+) unit (\d+): (nfet|pfet) W \S+ L \S+$")


@dataclasses.dataclass
class DrawnUnit:
    """The device of one unit and the boxes painted for it and its ring."""

    device: str
    painted: dict


@dataclasses.dataclass
class Drawing:
    """Painted and labelled boxes of the cell, and the DrawnUnit of each (name, index)."""

    painted: dict
    labels: dict
    units: dict


def read_tcl(text):
    """Return the Drawing of the comparator's Magic Tcl, boxes (x0, y0, x1, y1) in nm.

    The boxes after a unit's comment, up to the next comment, belong to that
    unit. A unit's index counts from 0, as in the plan.
    """
    painted, labels, units = {}, {}, {}
    box, unit = None, None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if line.startswith("#"):
            header = UNIT_HEADER.match(line)
            unit = None
            if header:
                key = (header.group(1), int(header.group(2)) - 1)
                if key in units:
                    raise ValueError(f"line {number}: {key[0]} unit {key[1] + 1} drawn twice")
                unit = units[key] = DrawnUnit(header.group(3), {})
        elif fields[:2] == ["box", "values"]:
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
                if unit is not None:
                    unit.painted.setdefault(fields[1], []).append(box)
            else:
                labels[fields[1]] = box
    return Drawing(painted, labels, units)


def read_case(name):
    return read_tcl((CASES / name).read_text())


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] \
        and inner[3] <= outer[3]


def overlaps(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] \
        and second[1] < first[3]


def bounding(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def mirrored(box, axis_twice):
    """Return box mirrored about the vertical line at half axis_twice."""
    return (axis_twice - box[2], box[1], axis_twice - box[0], box[3])


def enclosed(frame, targets):
    """Tell whether the boxes of frame cut every target box off from the outside.

    The plane is cut along every edge into cells. Free space spreads to all
    eight neighbours, so that two boxes that touch only at a corner leave the
    ring open, as the guard-ring check reads it.
    """
    boxes = frame + targets
    xs = sorted({value for box in boxes for value in (box[0], box[2])})
    ys = sorted({value for box in boxes for value in (box[1], box[3])})
    xs, ys = [xs[0] - 1] + xs + [xs[-1] + 1], [ys[0] - 1] + ys + [ys[-1] + 1]

    def cell_box(i, j):
        return (xs[i], ys[j], xs[i + 1], ys[j + 1])

    columns, rows = len(xs) - 1, len(ys) - 1
    covered = {(i, j) for i in range(columns) for j in range(rows)
               if any(inside(cell_box(i, j), box) for box in frame)}

    # Spread the free space from a corner cell
    reached, stack = {(0, 0)}, [(0, 0)]
    while stack:
        i, j = stack.pop()
        for step_i in (-1, 0, 1):
            for step_j in (-1, 0, 1):
                cell = (i + step_i, j + step_j)
                if 0 <= cell[0] < columns and 0 <= cell[1] < rows \
                        and cell not in covered and cell not in reached:
                    reached.add(cell)
                    stack.append(cell)
    return not any(overlaps(cell_box(i, j), target) for i, j in reached for target in targets)


def ring_misses(unit):
    """Return why a drawn unit is not in a closed, contacted tap ring of its kind, or ''."""
    tap, contact = TAP[unit.device]
    other_tap = TAP[OTHER_KIND[unit.device]][0]
    painted = unit.painted

    # Device and tap of the right kind
    device = painted.get(DIFFUSION[unit.device], []) + painted.get("poly", [])
    if not painted.get(DIFFUSION[unit.device]) or not painted.get("poly"):
        return f"no {DIFFUSION[unit.device]} or no poly"
    if painted.get(other_tap):
        return f"{other_tap} in the ring of a {unit.device}"
    frame = painted.get(tap, [])
    if not frame:
        return f"no {tap}"

    # Closed frame
    if not enclosed(frame, device):
        return f"the {tap} ring is open"

    # Contacts under li on every side
    core = bounding(device)
    contacts = [box for box in painted.get(contact, [])
                if any(inside(box, tap_box) for tap_box in frame)
                and any(inside(box, li) for li in painted.get("li", []))]
    sides = {"left": [box for box in contacts if box[2] <= core[0]],
             "bottom": [box for box in contacts if box[3] <= core[1]],
             "right": [box for box in contacts if box[0] >= core[2]],
             "top": [box for box in contacts if box[1] >= core[3]]}
    bare = [side for side, found in sides.items() if not found]
    if bare:
        return f"no {contact} under li on the {', '.join(bare)} side of the ring"
    return ""


def rings_missed(drawing, keys):
    """Return a line for each unit of keys not drawn in its ring, and for each one past keys."""
    missed = [f"{name} unit {index + 1}: not drawn"
              for name, index in sorted(set(keys) - set(drawing.units))]
    missed += [f"{name} unit {index + 1}: not planned"
               for name, index in sorted(set(drawing.units) - set(keys))]
    for name, index in sorted(set(keys) & set(drawing.units)):
        found = ring_misses(drawing.units[(name, index)])
        if found:
            missed.append(f"{name} unit {index + 1}: {found}")
    return missed


def with_device(devices, name, **changes):
    """The devices with one device changed."""
    changed = dict(devices)
    changed[name] = dataclasses.replace(devices[name], **changes)
    return changed


def source_and_drain(unit):
    """Return (x, net) of the drain and the source line of a planned unit."""
    drain, _, source = unit.terminals()
    return [drain, source]


def in_row_order(units):
    return sorted(units, key=lambda unit: unit.left)


def gate_twice(unit):
    """Twice the x of the middle of a drawn unit's gate."""
    poly = unit.painted["poly"]
    assert len(poly) == 1
    return poly[0][0] + poly[0][2]


@pytest.fixture(scope="module")
def devices():
    return read_devices(read_design(DESIGN))


@pytest.fixture(scope="module")
def row(devices):
    print("planning the comparator row")
    return plan_row(devices, CONNECTIONS)


@pytest.fixture(scope="module")
def drawing(devices):
    print("writing the comparator Tcl")
    return read_tcl(comparator_tcl(devices, CELL, f"build/gds/{CELL}.gds"))


# Plan

def test_row_holds_every_unit_once(devices, row):
    keys = [(unit.name, unit.index) for unit in row.units]
    print(f"{len(keys)} units in the row")
    assert len(keys) == len(set(keys)) == sum(device.units for device in devices.values())
    assert set(keys) == {(name, index) for name, device in devices.items()
                         for index in range(device.units)}


def test_five_groups_of_one_kind(row):
    kinds = [unit.device for unit in in_row_order(row.units)]
    groups = [kind for position, kind in enumerate(kinds)
              if position == 0 or kinds[position - 1] != kind]
    print(f"groups {groups}")
    assert groups == ["nfet", "pfet", "nfet", "pfet", "nfet"]


def test_input_pair_in_common_centroid(row):
    centres = {name: [unit.centre_twice for unit in row.units if unit.name == name]
               for name in ("input_p", "input_n")}
    for name, values in centres.items():
        print(f"{name}: {len(values)} units, centroid {sum(values) / len(values) / 2000:.3f} um, "
              f"axis {row.axis_twice / 2000:.3f} um")
        assert sum(values) == len(values) * row.axis_twice


def test_input_pair_in_quads_between_dummies(row):
    ordered = in_row_order(row.units)
    names = [unit.name for unit in ordered]
    first = names.index("input_p")
    last = len(names) - 1 - names[::-1].index("input_p")
    print(f"centre of the row: {names[first - 1:last + 2]}")
    assert names[first - 1] == "dummy" and names[last + 1] == "dummy"
    assert names[first:last + 1] == ["input_p", "input_n", "input_n", "input_p"] * 3
    assert row.axis_twice == ordered[first - 1].left + ordered[last + 1].right


def test_drains_of_the_pair_face_each_other(row):
    # Each P drain faces an N drain, each source a source or a dummy
    centre = [unit for unit in in_row_order(row.units)
              if unit.name in ("input_p", "input_n", "dummy")]
    for left, right in zip(centre, centre[1:]):
        left_net = max(source_and_drain(left))[1]
        right_net = min(source_and_drain(right))[1]
        print(f"  {left.name} {left.index + 1} {left_net} | "
              f"{right_net} {right.name} {right.index + 1}")
        assert {left_net, right_net} in ({"DIP", "DIN"}, {"TAIL"}) \
            or "dummy" in (left.name, right.name)


def test_partners_mirror_about_the_axis(row):
    for name, partner in PARTNER.items():
        p_units = [unit for unit in row.units if unit.name == name]
        n_units = [unit for unit in row.units if unit.name == partner]
        assert p_units and len(p_units) == len(n_units)
        for p, n in zip(p_units, n_units):
            print(f"  {name} at {(p.centre_twice - row.axis_twice) / 2000:.3f} um, "
                  f"{partner} at {(n.centre_twice - row.axis_twice) / 2000:.3f} um from the axis")
            assert p.centre_twice + n.centre_twice == 2 * row.axis_twice
            assert (p.device, p.width, p.length) == (n.device, n.width, n.length)
            assert p.mirrored != n.mirrored
            facing = [(row.axis_twice - x, OTHER_SIDE.get(net, net)) for x, net in p.terminals()]
            assert sorted(facing) == sorted(n.terminals())


# Written Tcl

def test_every_unit_has_its_ring(drawing, row):
    keys = [(unit.name, unit.index) for unit in row.units]
    missed = rings_missed(drawing, keys)
    print(f"{len(keys) - len(missed)} of {len(keys)} units in a closed, contacted ring")
    for line in missed:
        print(f"  {line}")
    assert len(keys) == 50 and not missed


def test_wells_hold_the_pmos_rings_only(drawing):
    wells = drawing.painted["nwell"]
    for (name, index), unit in sorted(drawing.units.items()):
        frame = unit.painted.get(TAP[unit.device][0])
        assert frame, f"{name} {index + 1} has no ring"
        ring = bounding(frame)
        if unit.device == "pfet":
            assert any(inside(ring, well) for well in wells), f"{name} {index + 1} out of n-well"
        else:
            assert not any(overlaps(ring, well) for well in wells), f"{name} {index + 1} in n-well"
    print(f"{len(wells)} n-wells")


def test_drawn_pair_in_common_centroid(drawing, row):
    dummies = [drawing.units[("dummy", index)].painted["mvndiff"][0] for index in range(2)]
    axis_twice = min(box[0] for box in dummies) + max(box[2] for box in dummies)
    print(f"axis between the dummies at {axis_twice / 2000:.3f} um")
    assert axis_twice == row.axis_twice
    for name in ("input_p", "input_n"):
        gates = [gate_twice(unit) for (each, _), unit in drawing.units.items() if each == name]
        print(f"  {name}: gate centroid {sum(gates) / len(gates) / 2000:.3f} um")
        assert sum(gates) == len(gates) * axis_twice


def test_drawn_dummy_at_each_end_of_the_pair(drawing):
    ordered = sorted(drawing.units.items(), key=lambda item: gate_twice(item[1]))
    names = [name for (name, _), _ in ordered]
    inputs = [position for position, name in enumerate(names) if name.startswith("input_")]
    print(f"  {names[inputs[0] - 1]} | {len(inputs)} input units | {names[inputs[-1] + 1]}")
    assert inputs == list(range(inputs[0], inputs[-1] + 1))
    assert names[inputs[0] - 1] == names[inputs[-1] + 1] == "dummy"


def test_drawn_partners_mirror_about_the_axis(drawing, row):
    for name, partner in PARTNER.items():
        p, n = drawing.units[(name, 0)], drawing.units[(partner, 0)]
        count = sum(len(boxes) for boxes in p.painted.values())
        print(f"  {name} against {partner}: {count} boxes")
        assert set(p.painted) == set(n.painted)
        for layer, boxes in p.painted.items():
            assert sorted(mirrored(box, row.axis_twice) for box in boxes) \
                == sorted(n.painted[layer]), f"{name} and {partner} differ on {layer}"


def test_every_track_labelled(drawing):
    missing = [net for net in TRACKS if net not in drawing.labels]
    print(f"{len(TRACKS)} tracks, unlabelled {missing}")
    assert not missing
    for net in TRACKS:
        assert drawing.labels[net] in drawing.painted["metal3"]


def test_tracks_of_a_pair_mirror_each_other(drawing, row):
    for p, n in PAIRS:
        track_p, track_n = drawing.labels[p], drawing.labels[n]
        print(f"  {p} {track_p[0] / 1000:.3f} to {track_p[2] / 1000:.3f} um, "
              f"{n} {track_n[0] / 1000:.3f} to {track_n[2] / 1000:.3f} um")
        assert (track_p[0], track_p[2]) == (row.axis_twice - track_n[2],
                                           row.axis_twice - track_n[0])


def test_track_stack_reads_the_same_from_either_end(drawing):
    # Each pair's tracks lie as far above and below the middle of INP and INN
    middle = drawing.labels["INP"][1] + drawing.labels["INN"][1]
    for p, n in PAIRS:
        print(f"  {p} and {n}: bottoms at {drawing.labels[p][1] / 1000:.3f} "
              f"and {drawing.labels[n][1] / 1000:.3f} um")
        assert drawing.labels[p][1] + drawing.labels[n][1] == middle


def test_lines_of_a_pair_mirror_with_equal_length(drawing, row):
    # Find each metal2 line's net from the track that its via2 lands on
    tracks = {net: drawing.labels[net] for net in TRACKS}
    lines = {}
    for via in drawing.painted["via2"]:
        x_twice, y_twice = via[0] + via[2], via[1] + via[3]
        nets = [net for net, box in tracks.items() if box[1] * 2 < y_twice < box[3] * 2]
        assert len(nets) == 1, f"via2 {via} on tracks {nets}"
        holding = [box for box in drawing.painted["metal2"]
                   if box[0] + box[2] == x_twice and box[1] * 2 <= y_twice <= box[3] * 2]
        assert holding, f"no metal2 line under via2 {via}"
        line = max(holding, key=lambda box: box[3] - box[1])
        lines.setdefault(nets[0], []).append(line)

    # Compare each pair
    for p, n in PAIRS:
        lengths = [sum(box[3] - box[1] for box in lines[net]) for net in (p, n)]
        print(f"  {p} {len(lines[p])} lines {lengths[0] / 1000:.3f} um, "
              f"{n} {len(lines[n])} lines {lengths[1] / 1000:.3f} um")
        assert len(lines[p]) == len(lines[n]) and lengths[0] == lengths[1]
        both = sorted(lines[p] + lines[n])
        assert sorted(mirrored(box, row.axis_twice) for box in both) == both


# Refusals of the generator

@pytest.mark.parametrize("units", [(5, 5), (7, 7), (1, 1), (6, 4), (4, 6)])
def test_pair_of_odd_or_unequal_units_refused(devices, units):
    print(f"input pair of {units[0]} and {units[1]} units")
    changed = with_device(with_device(devices, "input_p", units=units[0]),
                          "input_n", units=units[1])
    with pytest.raises(ValueError, match="even number of units"):
        plan_row(changed, CONNECTIONS)


@pytest.mark.parametrize("units", [2, 4, 6, 8])
def test_pair_of_even_units_in_common_centroid(devices, units):
    print(f"input pair of {units} units a side")
    changed = with_device(with_device(devices, "input_p", units=units), "input_n", units=units)
    row = plan_row(changed, CONNECTIONS)
    for name in ("input_p", "input_n"):
        assert sum(unit.centre_twice for unit in row.units if unit.name == name) \
            == units * row.axis_twice


@pytest.mark.parametrize("lengths", [(1.0, 1.005), (1.005, 1.0)])
def test_pair_of_unequal_lengths_refused(devices, lengths):
    print(f"input_p L {lengths[0]} um, input_n L {lengths[1]} um")
    changed = with_device(with_device(devices, "input_p", l=lengths[0]), "input_n", l=lengths[1])
    with pytest.raises(ValueError, match="a common centroid needs one pitch"):
        plan_row(changed, CONNECTIONS)


@pytest.mark.parametrize("widths", [(7.5, 5.0), (5.0, 7.5)])
def test_pair_of_unequal_widths_drawn_in_common_centroid(devices, widths):
    # The generator draws an unbalanced pair for the fault comparator_pair_unbalanced
    print(f"input_p W {widths[0]} um, input_n W {widths[1]} um")
    changed = with_device(with_device(devices, "input_p", w=widths[0]), "input_n", w=widths[1])
    row = plan_row(changed, CONNECTIONS)
    for name, width in zip(("input_p", "input_n"), widths):
        units = [unit for unit in row.units if unit.name == name]
        assert {unit.width for unit in units} == {round(width * 1000)}
        assert sum(unit.centre_twice for unit in units) == len(units) * row.axis_twice
    comparator_tcl(changed, CELL, f"build/gds/{CELL}.gds")


@pytest.mark.parametrize("dummies", [0, 1])
def test_fewer_than_two_dummies_refused(devices, dummies):
    print(f"{dummies} dummies")
    with pytest.raises(ValueError, match="needs a dummy at each end"):
        plan_row(with_device(devices, "dummy", units=dummies), CONNECTIONS)


@pytest.mark.parametrize("dummies", [2, 3, 4])
def test_two_or_more_dummies_close_the_pair(devices, dummies):
    print(f"{dummies} dummies")
    row = plan_row(with_device(devices, "dummy", units=dummies), CONNECTIONS)
    names = [unit.name for unit in in_row_order(row.units)]
    first, last = names.index("input_p"), len(names) - 1 - names[::-1].index("input_p")
    assert names[first - 1] == names[last + 1] == "dummy"
    for name in ("input_p", "input_n"):
        assert sum(unit.centre_twice for unit in row.units if unit.name == name) \
            == 6 * row.axis_twice

    # Put an odd dummy on the axis
    middle = [unit for unit in row.units if unit.centre_twice == row.axis_twice]
    assert [unit.name for unit in middle] == (["dummy"] if dummies % 2 else [])


@pytest.mark.parametrize("name, change", [
    ("latch_nfet_n", {"l": 2.0}), ("latch_nfet_p", {"l": 2.0}),
    ("release_n", {"units": 2}), ("output_reset_p", {"w": 1.0}),
])
def test_partner_of_another_size_refused(devices, name, change):
    print(f"{name} drawn with {change}, its partner not")
    with pytest.raises(ValueError, match="the row mirrors each pair of partners"):
        plan_row(with_device(devices, name, **change), CONNECTIONS)


@pytest.mark.parametrize("name, kind", [("input_p", "pfet"), ("release_p", "nfet")])
def test_device_of_the_wrong_kind_refused(devices, name, kind):
    print(f"{name} as a {kind}")
    with pytest.raises(ValueError, match=f"{name} is a {kind} in a"):
        plan_row(with_device(devices, name, device=kind), CONNECTIONS)


def test_device_outside_every_group_refused(devices):
    changed = {**devices, "spare": Device("spare", "nfet", 1.0, 0.5, 1)}
    with pytest.raises(ValueError, match=r"leaves out \[\('spare', 0\)\]"):
        plan_row(changed, CONNECTIONS)


def test_track_that_no_device_reaches_refused(devices):
    # Move every LATCHB terminal to LATCH
    connections = {name: tuple("LATCH" if net == "LATCHB" else net for net in nets)
                   for name, nets in CONNECTIONS.items()}
    with pytest.raises(ValueError, match="no device reaches the tracks LATCHB"):
        comparator_tcl(devices, CELL, f"build/gds/{CELL}.gds", connections)


# Symmetric spans

@pytest.mark.parametrize("first, second", [((10, 50), (20, 40)), ((20, 40), (10, 50))])
def test_spans_take_the_wider_of_a_pair_in_both_orders(first, second):
    spans = {net: (30, 30) for pair in PAIRS for net in pair}
    spans.update(INP=first, INN=second)
    print(f"INP {first}, INN {second}")
    result = symmetric_spans(spans, 60)
    assert result["INP"] == result["INN"] == (10, 50)


@pytest.mark.parametrize("first, second", [((10, 30), (40, 70)), ((40, 70), (10, 30))])
def test_spans_mirror_about_the_axis_in_both_orders(first, second):
    # DIN's span (40, 70) mirrors to (-10, 20) about an axis at 30
    spans = {net: (30, 30) for pair in PAIRS for net in pair}
    spans.update(DIP=first, DIN=second)
    print(f"DIP {first}, DIN {second}")
    result = symmetric_spans(spans, 60)
    expected = (-10, 30) if first == (10, 30) else (30, 70)
    assert result["DIP"] == expected
    assert result["DIN"] == (60 - expected[1], 60 - expected[0])
    assert result["OUTP"] == (30, 30)


# Checks of the checks

def test_closed_contacted_ring_passes():
    assert rings_missed(read_case("comparator_layout_ring_good.tcl"), [("spare", 0)]) == []


@pytest.mark.parametrize("case, expected", [
    ("comparator_layout_ring_open.tcl", "ring is open"),
    ("comparator_layout_ring_corner.tcl", "ring is open"),
    ("comparator_layout_ring_wrong_tap.tcl", "mvnsd in the ring of a nfet"),
    ("comparator_layout_ring_side_without_contact.tcl", "on the left side"),
])
def test_faulty_ring_fails(case, expected):
    unit = read_case(case).units[("spare", 0)]
    found = ring_misses(unit)
    print(f"{case}: {found}")
    assert expected in found


@pytest.mark.parametrize("case, expected", [
    ("comparator_layout_garbled_box.tcl", "garbled box"),
    ("comparator_layout_paint_without_box.tcl", "with no box before it"),
    ("comparator_layout_unit_twice.tcl", "drawn twice"),
])
def test_garbled_tcl_fails(case, expected):
    print(case)
    with pytest.raises(ValueError, match=expected):
        read_case(case)


def test_unit_left_out_or_added_fails():
    drawing = read_case("comparator_layout_ring_good.tcl")
    assert rings_missed(drawing, [("spare", 0), ("spare", 1)]) == ["spare unit 2: not drawn"]
    assert rings_missed(drawing, []) == ["spare unit 1: not planned"]
    assert rings_missed(read_tcl("drc off\n"), [("spare", 0)]) == ["spare unit 1: not drawn"]
