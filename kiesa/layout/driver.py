"""Group driver layout"""

from kiesa.layout.comparator import (METAL2, METAL3, NWELL_OVER_TAP, NWELL_TO_PTAP, TRACK_PITCH,
                                     VIA2_PAD, Unit, draw_device, draw_ring, draw_ring_terminal,
                                     via2_stack)
from kiesa.layout.magic import MagicScript

GENERATOR = "kiesa build drivers (kiesa/layout/driver.py)"

# Routing tracks in metal3 above the two units, from the bottom
TRACKS = ("VSS", "IN", "OUT", "VDD")

# Gap from the taller ring to the lowest track
CHANNEL_GAP = 600

# Shortest track, which keeps a track of one via over the metal3 area (met3.6)
TRACK_LENGTH_MIN = 1000


def plan_units(driver):
    """Place the pull-down in its p-tap ring and the pull-up in its n-tap ring."""
    down = Unit("pull_down", 0, "nfet", round(driver.nfet_w * 1000), 500,
                ("OUT", "IN", "VSS", "VSS"), 0)
    up = Unit("pull_up", 0, "pfet", round(driver.pfet_w * 1000), 500,
              ("OUT", "IN", "VDD", "VDD"), down.right + NWELL_TO_PTAP + NWELL_OVER_TAP)
    return down, up


def driver_tcl(driver, gds_path):
    """Return the Magic Tcl that draws one group's inverter."""
    units = plan_units(driver)
    magic = MagicScript(driver.cell, GENERATOR)
    channel = max(unit.top for unit in units) + CHANNEL_GAP

    # n-well of the pull-up
    up = units[1]
    magic.paint("nwell", up.left - NWELL_OVER_TAP, -NWELL_OVER_TAP, up.right + NWELL_OVER_TAP,
                up.top + NWELL_OVER_TAP)

    # Devices, rings and ring terminals
    lines = []
    for unit in units:
        magic.lines.append(f"# {unit.name}: {unit.device} W {unit.width / 1000:g} "
                           f"L {unit.length / 1000:g}")
        ends = draw_device(magic, unit)
        draw_ring(magic, unit)
        (drain_x, drain), (gate_x, gate), (source_x, source) = unit.terminals()
        lines += [(drain_x, drain, ends["strip"]), (gate_x, gate, ends["gate"]),
                  (source_x, source, ends["strip"])]
        x, y, net = draw_ring_terminal(magic, unit, "left")
        lines.append((x, net, y))

    # Metal2 lines up to the tracks
    spans = {}
    for x, net, start in lines:
        centre = channel + VIA2_PAD // 2 + TRACKS.index(net) * TRACK_PITCH
        magic.paint("metal2", x - METAL2 // 2, start, x + METAL2 // 2, centre + VIA2_PAD // 2)
        via2_stack(magic, x, centre)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # Tracks with their port labels
    for net in TRACKS:
        centre = channel + VIA2_PAD // 2 + TRACKS.index(net) * TRACK_PITCH
        low, high = spans[net][0] - VIA2_PAD // 2, spans[net][1] + VIA2_PAD // 2
        if high - low < TRACK_LENGTH_MIN:
            middle = (low + high) // 2
            low, high = middle - TRACK_LENGTH_MIN // 2, middle + TRACK_LENGTH_MIN // 2
        magic.paint("metal3", low, centre - METAL3 // 2, high, centre + METAL3 // 2)
        magic.label(net, "metal3", low, centre - METAL3 // 2, high, centre + METAL3 // 2)
    return magic.finish(gds_path)
