"""Sampling switch layout"""

from kiesa.layout.cdac import M4_WIDTH, rule
from kiesa.layout.comparator import (METAL2, METAL3, NWELL_OVER_TAP, NWELL_TO_PTAP, RING_WIDTH,
                                     TRACK_PITCH, VIA2_PAD, Unit, draw_device, draw_ring,
                                     draw_ring_terminal, via2_stack)
from kiesa.layout.magic import MagicScript, um

GENERATOR = "kiesa build sampling (kiesa/layout/sampling.py)"

# One row of units, each in its own tap ring, in three groups: the PMOS of the
# clock inverter in a well on VDD, every NMOS, and the three PMOS of the
# boosted node in a well on BOOT. The switch sits at the right end of the NMOS
# group, beside the gate switch that drives it.
GROUPS = (
    ("pfet", ("inverter_pfet",)),
    ("nfet", ("inverter_nfet", "discharge", "discharge_cascode", "bottom_reset",
              "gate_enable", "input", "switch")),
    ("pfet", ("charge", "gate_pull", "gate_switch")),
)

# Routing tracks in metal3 above the row, from the bottom. BOTTOM lies on top,
# where the capacitor's bottom plate joins it, and BOOT below it takes the
# metal4 line from the top plate.
TRACKS = ("VSS", "VIN", "TOP", "SAMPLE", "SAMPLEB", "DISCHARGE", "GATE", "CONTROL", "VDD",
          "BOOT", "BOTTOM")

# Gap from the row's tallest ring to the lowest track
CHANNEL_GAP = 600

# Metal3 of another net stays capm.11 from the capacitor, with margin
CAPACITOR_CLEARANCE = rule("m3_to_capm") + 20

# Extra pitch below BOTTOM, whose track joins the wide capacitor plate (met3.3d)
BOTTOM_GAP = 100

# Shortest track, which keeps a track of one via over the metal3 area (met3.6)
TRACK_LENGTH_MIN = 1000

# Metal3 around a via3 cut, and the metal4 line of the top plate
VIA3_PAD = rule("via3") + 2 * rule("m3_over_via3")
TOP_PLATE_LINE = 400


def plan_row(devices, connections):
    """Place every unit of the row in its group; return units and n-well spans."""
    units, wells, terminals, left = [], [], [], 0
    for kind, names in GROUPS:
        if units:
            left += NWELL_TO_PTAP + NWELL_OVER_TAP
        start = left
        group = []
        for name in names:
            device = devices[name]
            if device.device != kind:
                raise ValueError(f"{name} is a {device.device} in a {kind} group")
            for index in range(device.units):
                unit = Unit(name, index, device.device, round(device.w * 1000),
                            round(device.l * 1000), connections[name], left)
                group.append(unit)
                left = unit.right
        units += group
        terminals.append(group[0])
        if kind == "pfet":
            wells.append((start, left))

    # Check that the row holds every unit once
    keys = [(unit.name, unit.index) for unit in units]
    wanted = {(name, index) for name, device in devices.items() for index in range(device.units)}
    if len(set(keys)) != len(keys) or set(keys) != wanted:
        raise ValueError(f"the row leaves out {sorted(wanted - set(keys))} and places "
                         f"{sorted(set(keys) - wanted)}")
    return units, wells, terminals


def track_centre(net, bottom):
    """Return the y of a track's middle; BOTTOM keeps the wide-metal gap from BOOT."""
    extra = BOTTOM_GAP if net == "BOTTOM" else 0
    return bottom + VIA2_PAD // 2 + TRACKS.index(net) * TRACK_PITCH + extra


def sampling_tcl(devices, capacitor, cell, gds_path, connections=None):
    """Return the Magic Tcl that draws the sampling switch."""
    from kiesa.sampling import CAPACITOR_NETS, CONNECTIONS, PORTS

    connections = connections or CONNECTIONS
    units, wells, terminals = plan_row(devices, connections)
    magic = MagicScript(cell, GENERATOR)
    channel = max(unit.top for unit in units) + CHANNEL_GAP

    # n-wells of the PMOS groups
    pmos_top = max(unit.top for unit in units if unit.device == "pfet")
    for start, end in wells:
        magic.paint("nwell", start - NWELL_OVER_TAP, -NWELL_OVER_TAP, end + NWELL_OVER_TAP,
                    pmos_top + NWELL_OVER_TAP)

    # Devices and rings
    lines = []
    for unit in units:
        magic.lines.append(f"# {unit.name} unit {unit.index + 1}: {unit.device} "
                           f"W {unit.width / 1000:g} L {unit.length / 1000:g}")
        ends = draw_device(magic, unit)
        draw_ring(magic, unit)
        (drain_x, drain), (gate_x, gate), (source_x, source) = unit.terminals()
        lines += [(drain_x, drain, ends["strip"]), (gate_x, gate, ends["gate"]),
                  (source_x, source, ends["strip"])]
    for unit in terminals:
        magic.lines.append(f"# ring terminal of {unit.name} unit {unit.index + 1}")
        x, y, net = draw_ring_terminal(magic, unit, "left")
        lines.append((x, net, y))

    # Metal2 lines up to the tracks
    spans = {}
    for x, net, start in lines:
        centre = track_centre(net, channel)
        magic.paint("metal2", x - METAL2 // 2, start, x + METAL2 // 2, centre + VIA2_PAD // 2)
        via2_stack(magic, x, centre)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # Capacitor above the tracks, its left edge over the row's left end
    top_net, bottom_net = CAPACITOR_NETS
    side = round(capacitor.side * 1000)
    boot_y = track_centre(top_net, channel)
    bottom_y = track_centre(bottom_net, channel)
    capm_x0 = rule("m3_over_capm")
    # Keep the via2 cuts of BOTTOM itself clear too, since Magic takes only the
    # plain metal3 that surrounds the capacitor as its own plate (capm.11)
    capm_y0 = bottom_y + VIA2_PAD // 2 + CAPACITOR_CLEARANCE
    magic.lines.append(f"# bootstrap capacitor {capacitor.side:g} um square")
    magic.paint("metal3", capm_x0 - rule("m3_over_capm"), bottom_y - METAL3 // 2,
                capm_x0 + side + rule("m3_over_capm"), capm_y0 + side + rule("m3_over_capm"))
    magic.paint("mimcap", capm_x0, capm_y0, capm_x0 + side, capm_y0 + side)
    spans[bottom_net] = (min(spans[bottom_net][0], capm_x0), max(spans[bottom_net][1],
                                                                  capm_x0 + side))

    # Top plate contact strip along the capacitor's bottom edge, and metal4 down to BOOT
    inset = rule("capm_over_mimcc")
    contact = (capm_x0 + inset, capm_y0 + inset, capm_x0 + side - inset,
               capm_y0 + inset + rule("mimcc"))
    magic.paint("mimcc", *contact)
    margin = (M4_WIDTH - rule("mimcc")) // 2
    magic.paint("metal4", contact[0] - margin, contact[1] - margin, contact[2] + margin,
                contact[3] + margin)
    line_x = capm_x0 + side // 2
    half = TOP_PLATE_LINE // 2
    magic.paint("metal4", line_x - half, boot_y - half, line_x + half, contact[3])
    magic.paint("metal3", line_x - VIA3_PAD // 2, boot_y - VIA3_PAD // 2,
                line_x + VIA3_PAD // 2, boot_y + VIA3_PAD // 2)
    magic.paint("via3", line_x - rule("via3") // 2, boot_y - rule("via3") // 2,
                line_x + rule("via3") // 2, boot_y + rule("via3") // 2)
    spans[top_net] = (min(spans[top_net][0], line_x), max(spans[top_net][1], line_x))

    # Tracks over their spans, with their labels
    missing = [net for net in TRACKS if net not in spans]
    if missing:
        raise ValueError(f"no device reaches the tracks {', '.join(missing)}")
    for net in TRACKS:
        centre = track_centre(net, channel)
        low, high = spans[net]
        low, high = low - VIA2_PAD // 2, high + VIA2_PAD // 2
        if high - low < TRACK_LENGTH_MIN:
            middle = (low + high) // 2
            low, high = middle - TRACK_LENGTH_MIN // 2, middle + TRACK_LENGTH_MIN // 2
        box = (low, centre - METAL3 // 2, high, centre + METAL3 // 2)
        magic.paint("metal3", *box)
        if net in PORTS:
            magic.label(net, "metal3", *box)
        else:
            magic.lines.append(f"box values {um(box[0])} {um(box[1])} {um(box[2])} {um(box[3])}")
            magic.lines.append(f"label {net} c metal3")
    return magic.finish(gds_path)
