"""Comparator layout"""

from dataclasses import dataclass

from kiesa.layout.magic import MagicScript, um

GENERATOR = "kiesa build comparator (kiesa/layout/comparator.py)"

# One row of units, each in its own tap ring, in five groups of one kind from
# left to right. The row is mirror-symmetric about the middle of the input
# pair, each P-side device facing its N-side partner. The PMOS latch sits in
# the two groups beside the centre so that the outputs and the integrating
# nodes stay short. Devices of several units are split between the sides,
# the odd unit on the left, and the devices with no partner take the left end.
OUTER_NMOS = ("bias_mirror", "clock_nfet")
SPLIT_NMOS = ("bias_capacitor", "tail_source", "tail_switch")
OUTER_PMOS = ("bias_load", "clock_pfet")
SPLIT_PMOS = ()
LATCH_PMOS = ("latch_pfet_p", "release_p", "reset_p")
LATCH_NMOS = ("latch_nfet_p", "output_reset_p")

# Partner of every P-side device
PARTNER = {"latch_pfet_p": "latch_pfet_n", "release_p": "release_n", "reset_p": "reset_n",
           "latch_nfet_p": "latch_nfet_n", "output_reset_p": "output_reset_n"}

# Routing tracks in metal3 above the row, from the bottom. The eight nodes of the
# signal path lie lowest, so that their lines are short, in a stack whose order
# reads the same from either end with P and N exchanged, between VSS and VDD,
# so that each node of a pair sees the same neighbours. The inputs sit in the
# middle, where their coupling to each other only divides the signal.
TRACKS = ("VSS", "MIDP", "OUTP", "DIP", "INP", "INN", "DIN", "OUTN", "MIDN", "VDD", "TAIL",
          "SOURCE", "BIAS", "LATCH", "LATCHB")

# Tracks of a pair mirror each other about the middle of the pair
PAIRS = (("INP", "INN"), ("DIP", "DIN"), ("OUTP", "OUTN"), ("MIDP", "MIDN"))

# Geometry in nm. Contact columns stand off the gate more than the kit asks,
# so that the gate's metal2 line clears the source and drain lines.
CONTACT_TO_GATE = 200
LICON = 170
DIFFUSION_OVER_LICON = 60
POLY_OVER_GATE = 130
GATE_TO_PAD = 200
POLY_OVER_LICON_END = 80
POLY_OVER_LICON = 50
VIA1 = 260
VIA2 = 280
LI_OVER_LICON = 80
METAL2 = 260
METAL3 = 300
TRACK_PITCH = 700
SIGNAL_PITCH = 1000

# Manufacturing grid
GRID = 5

# Metal pads that enclose a via cut by 0.085 um on every edge, as the KLayout
# deck asks on two adjacent edges (m1.5, m2.5, via2.5)
VIA1_PAD = 320
VIA2_PAD = 370

# Guard ring: gap to the device, tap width, contact margin along the tap
RING_WIDTH = 500
RING_GAP = 400
RING_CONTACT_END = 165

# n-well past the n-tap rings, and the gap from the n-well to the p-tap rings
NWELL_OVER_TAP = 330
NWELL_TO_PTAP = 1500

# Channel between the tallest ring and the lowest track
CHANNEL_GAP = 600


@dataclass(frozen=True)
class Unit:
    """One transistor of the row with its ring, in nm."""

    name: str
    index: int
    device: str
    width: int
    length: int
    nets: tuple
    left: int
    mirrored: bool = False

    @property
    def strip(self):
        """Source or drain strip beside the gate."""
        return CONTACT_TO_GATE + LICON + DIFFUSION_OVER_LICON

    @property
    def diffusion_width(self):
        return 2 * self.strip + self.length

    @property
    def pad_height(self):
        return LICON + 2 * POLY_OVER_LICON_END

    @property
    def inner(self):
        """Left, bottom, right, top of the ring's inner edge."""
        return (self.left + RING_WIDTH, RING_WIDTH,
                self.left + RING_WIDTH + 2 * RING_GAP + self.diffusion_width,
                RING_WIDTH + 2 * RING_GAP + self.width + GATE_TO_PAD + self.pad_height
                + POLY_OVER_GATE)

    @property
    def right(self):
        return self.inner[2] + RING_WIDTH

    @property
    def top(self):
        return self.inner[3] + RING_WIDTH

    @property
    def centre_twice(self):
        return self.left + self.right

    @property
    def origin(self):
        """Bottom left corner of the diffusion."""
        return self.left + RING_WIDTH + RING_GAP, RING_WIDTH + RING_GAP + POLY_OVER_GATE

    @property
    def gate_x(self):
        """Middle of the gate, on the grid."""
        x, _ = self.origin
        return x + self.strip + self.length // (2 * GRID) * GRID

    def terminals(self):
        """x of the metal2 line of drain, gate and source, with the net of each."""
        x, _ = self.origin
        source_x = x + self.strip - CONTACT_TO_GATE - LICON // 2
        drain_x = x + self.diffusion_width - (self.strip - CONTACT_TO_GATE - LICON // 2)
        if self.mirrored:
            source_x, drain_x = drain_x, source_x
        drain, gate, source, _ = self.nets
        return ((drain_x, drain), (self.gate_x, gate), (source_x, source))


@dataclass(frozen=True)
class Row:
    """Placed units, the n-well spans, the ring terminals and twice the x of the axis."""

    units: tuple
    wells: tuple
    ring_terminals: tuple
    axis_twice: int


def split(name, count):
    """Return the left and the right units of a device split between the sides."""
    left = (count + 1) // 2
    return [(name, index) for index in range(left)], \
        [(name, index) for index in range(left, count)]


def check_pair(devices):
    """Refuse a pair that cannot sit in common centroid between dummies."""
    pair_p, pair_n = devices["input_p"], devices["input_n"]
    if pair_p.units != pair_n.units or pair_p.units % 2:
        raise ValueError(f"the input pair needs an even number of units on each side for "
                         f"its common centroid, and has {pair_p.units} and {pair_n.units}")
    # Draw a pair of unequal widths, so that a deliberately unbalanced pair can be
    # built, but keep one length, which sets the pitch of the quads
    if pair_p.l != pair_n.l:
        raise ValueError(f"input_p has L {pair_p.l:g} um and input_n {pair_n.l:g} um, and "
                         "a common centroid needs one pitch")
    if devices["dummy"].units < 2:
        raise ValueError(f"the pair needs a dummy at each end, and the design has "
                         f"{devices['dummy'].units}")


def check_partners(devices):
    """Refuse a P-side device whose N-side partner is drawn at another size."""
    for name, partner in PARTNER.items():
        one, other = devices[name], devices[partner]
        if (one.w, one.l, one.units) != (other.w, other.l, other.units):
            raise ValueError(f"{name} is {one.units} x {one.w:g}/{one.l:g} and {partner} "
                             f"{other.units} x {other.w:g}/{other.l:g}, and the row mirrors "
                             "each pair of partners")


def pair_sequence(devices):
    """Return the centre group: dummies, the pair in P N N P quads, dummies.

    Each entry is (name, index, drain on the left). Each P unit's drain faces
    an N unit's drain and each source a source or a dummy, so that DIP and
    DIN lines have the same neighbours. An odd dummy goes to the middle of
    the pair.
    """
    units = devices["input_p"].units
    dummies = devices["dummy"].units
    sequence = [("dummy", index, False) for index in range(dummies // 2)]
    counts = {"input_p": 0, "input_n": 0}
    for position in range(2 * units):
        if position == units and dummies % 2:
            sequence.append(("dummy", dummies - 1, False))
        name = "input_p" if position % 4 in (0, 3) else "input_n"
        sequence.append((name, counts[name], position % 2 == 1))
        counts[name] += 1
    sequence += [("dummy", index, True) for index in range(dummies // 2, dummies - dummies % 2)]
    return sequence


def plan_row(devices, connections):
    """Place every unit of the row, in its group, mirrored right of the axis."""
    check_pair(devices)
    check_partners(devices)

    def every(names):
        return [(name, index) for name in names for index in range(devices[name].units)]

    # Groups of one kind from left to right
    left_nmos, right_nmos = list(every(OUTER_NMOS)), []
    for name in SPLIT_NMOS:
        left, right = split(name, devices[name].units)
        left_nmos += left
        right_nmos = right + right_nmos
    left_pmos = list(every(OUTER_PMOS))
    right_pmos = []
    for name in SPLIT_PMOS:
        left, right = split(name, devices[name].units)
        left_pmos += left
        right_pmos = right + right_pmos
    left_pmos += every(LATCH_PMOS)
    right_pmos = every(PARTNER[name] for name in reversed(LATCH_PMOS)) + right_pmos
    centre = [(name, index, None) for name, index in every(LATCH_NMOS)]
    centre += pair_sequence(devices)
    centre += [(name, index, None) for name, index in
               every(PARTNER[name] for name in reversed(LATCH_NMOS))]
    groups = [
        ("nfet", [(name, index, None) for name, index in left_nmos]),
        ("pfet", [(name, index, None) for name, index in left_pmos]),
        ("nfet", centre),
        ("pfet", [(name, index, None) for name, index in right_pmos]),
        ("nfet", [(name, index, None) for name, index in right_nmos]),
    ]

    # Place the units; the axis is the middle of the pair with its dummies
    placed, left, wells, spans = [], 0, [], []
    for kind, group in groups:
        if not group:
            continue
        if placed:
            left += NWELL_TO_PTAP + NWELL_OVER_TAP
        start = left
        for name, index, drain_left in group:
            device = devices[name]
            if device.device != kind:
                raise ValueError(f"{name} is a {device.device} in a {kind} group")
            unit = Unit(name, index, device.device, round(device.w * 1000),
                        round(device.l * 1000), connections[name], left)
            placed.append((unit, drain_left))
            left = unit.right
        spans.append((kind, start, left, group is centre))
        if kind == "pfet":
            wells.append((start, left))
    pair = [unit for unit, drain_left in placed if drain_left is not None]
    axis_twice = pair[0].left + pair[-1].right

    # Mirror the units right of the axis, and the pair by its own pattern
    units = []
    for unit, drain_left in placed:
        mirrored = unit.centre_twice > axis_twice if drain_left is None else drain_left
        units.append(Unit(unit.name, unit.index, unit.device, unit.width, unit.length,
                          unit.nets, unit.left, mirrored))

    # Check that the row holds every unit once
    keys = [(unit.name, unit.index) for unit in units]
    wanted = {(name, index) for name, device in devices.items() for index in range(device.units)}
    if len(set(keys)) != len(keys) or set(keys) != wanted:
        raise ValueError(f"the row leaves out {sorted(wanted - set(keys))} and places "
                         f"{sorted(set(keys) - wanted)}")

    # Ring terminals at the outer ends of each group
    terminals = []
    for kind, start, end, is_centre in spans:
        group = [unit for unit in units if start <= unit.left < end]
        if is_centre or start + end <= axis_twice:
            terminals.append((group[0], "left"))
        if is_centre or start + end > axis_twice:
            terminals.append((group[-1], "right"))
    return Row(tuple(units), tuple(wells), tuple(terminals), axis_twice)


def via1_stack(magic, x, y):
    """Via1 centred at x, y with metal1 and metal2 pads."""
    half = VIA1_PAD // 2
    magic.paint("metal1", x - half, y - half, x + half, y + half)
    magic.paint("metal2", x - half, y - half, x + half, y + half)
    magic.paint("via1", x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2)


def via2_stack(magic, x, y):
    """Via2 centred at x, y with metal2 and metal3 pads."""
    half = VIA2_PAD // 2
    magic.paint("metal2", x - half, y - half, x + half, y + half)
    magic.paint("metal3", x - half, y - half, x + half, y + half)
    magic.paint("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


def contact_li(magic, x0, y0, x1, y1):
    """li over a contact, enclosing it by 0.08 um on every edge (li.5)."""
    magic.paint("li", x0 - LI_OVER_LICON, y0 - LI_OVER_LICON, x1 + LI_OVER_LICON,
                y1 + LI_OVER_LICON)


def draw_device(magic, unit):
    """Paint one transistor: diffusion, gate with its pad, contacts and metal1."""
    nfet = unit.device == "nfet"
    diffusion, contact = ("mvndiff", "mvndc") if nfet else ("mvpdiff", "mvpdc")
    x, y = unit.origin
    width, length = unit.width, unit.length

    # Diffusion and gate
    magic.paint(diffusion, x, y, x + unit.diffusion_width, y + width)
    gate_left = x + unit.strip
    pad_bottom = y + width + GATE_TO_PAD
    pad_top = pad_bottom + unit.pad_height
    magic.paint("poly", gate_left, y - POLY_OVER_GATE, gate_left + length, pad_top)

    # Gate contact, li, metal1 and via1
    contact_bottom = pad_bottom + POLY_OVER_LICON_END
    magic.paint("pc", gate_left + POLY_OVER_LICON, contact_bottom,
                gate_left + length - POLY_OVER_LICON, contact_bottom + LICON)
    contact_li(magic, gate_left + POLY_OVER_LICON, contact_bottom,
               gate_left + length - POLY_OVER_LICON, contact_bottom + LICON)
    magic.paint("mcon", gate_left + POLY_OVER_LICON, contact_bottom,
                gate_left + length - POLY_OVER_LICON, contact_bottom + LICON)
    middle = contact_bottom + LICON // 2
    magic.paint("metal1", gate_left + POLY_OVER_LICON - 60, middle - LICON // 2 - 30,
                gate_left + length - POLY_OVER_LICON + 60, middle + LICON // 2 + 30)
    via1_stack(magic, unit.gate_x, middle)

    # Source and drain contacts, metal1 strips and via1 at their top
    via_top = y + width - (VIA1_PAD - VIA1) // 2
    for left in (x + DIFFUSION_OVER_LICON,
                 x + unit.diffusion_width - DIFFUSION_OVER_LICON - LICON):
        magic.paint(contact, left, y + DIFFUSION_OVER_LICON, left + LICON,
                    y + width - DIFFUSION_OVER_LICON)
        contact_li(magic, left, y + DIFFUSION_OVER_LICON, left + LICON,
                   y + width - DIFFUSION_OVER_LICON)
        magic.paint("mcon", left, y + DIFFUSION_OVER_LICON, left + LICON,
                    y + width - DIFFUSION_OVER_LICON)
        centre = left + LICON // 2
        magic.paint("metal1", centre - VIA1 // 2, y, centre + VIA1 // 2, y + width)
        via1_stack(magic, centre, via_top - VIA1 // 2)
    return {"gate": middle, "strip": via_top - VIA1 // 2}


def draw_ring(magic, unit):
    """Paint the tap ring around one unit, with contacts on all four sides."""
    nfet = unit.device == "nfet"
    tap, tap_contact = ("mvpsd", "mvpsc") if nfet else ("mvnsd", "mvnsc")
    left, bottom, right, top = unit.inner
    outer = (left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)

    # Tap frame
    magic.paint(tap, outer[0], outer[1], outer[2], bottom)
    magic.paint(tap, outer[0], top, outer[2], outer[3])
    magic.paint(tap, outer[0], bottom, left, top)
    magic.paint(tap, right, bottom, outer[2], top)

    # Contacts, the sides' contacts stopping short of the ends'
    offset = (RING_WIDTH - LICON) // 2
    sides = [
        (outer[0] + RING_CONTACT_END, outer[1] + offset, outer[2] - RING_CONTACT_END,
         outer[1] + offset + LICON),
        (outer[0] + RING_CONTACT_END, outer[3] - offset - LICON, outer[2] - RING_CONTACT_END,
         outer[3] - offset),
        (outer[0] + offset, bottom + 2 * LICON, outer[0] + offset + LICON, top - 2 * LICON),
        (outer[2] - offset - LICON, bottom + 2 * LICON, outer[2] - offset, top - 2 * LICON),
    ]
    for x0, y0, x1, y1 in sides:
        magic.paint(tap_contact, x0, y0, x1, y1)

    # Close the li all the way round, which the contacts' own li leaves open at the corners
    edge = offset - LI_OVER_LICON
    magic.paint("li", outer[0] + edge, outer[1] + edge, outer[2] - edge, bottom - edge)
    magic.paint("li", outer[0] + edge, top + edge, outer[2] - edge, outer[3] - edge)
    magic.paint("li", outer[0] + edge, outer[1] + edge, left - edge, outer[3] - edge)
    magic.paint("li", right + edge, outer[1] + edge, outer[2] - edge, outer[3] - edge)


def draw_ring_terminal(magic, unit, side):
    """Paint the via up from the top corner of a ring; return its x, y and net."""
    x = unit.left + RING_WIDTH // 2 if side == "left" else unit.right - RING_WIDTH // 2
    y = unit.top - RING_WIDTH // 2
    magic.paint("mcon", x - LICON // 2, y - LICON // 2, x + LICON // 2, y + LICON // 2)
    via1_stack(magic, x, y)
    return x, y, unit.nets[3]


def track_centre(net, bottom):
    """Return the y of a track's middle, the signal path's tracks spread wider."""
    signal = {net for pair in PAIRS for net in pair}
    centre = bottom + VIA2_PAD // 2
    for lower, upper in zip(TRACKS, TRACKS[1:]):
        if lower == net:
            break
        centre += SIGNAL_PITCH if lower in signal and upper in signal else TRACK_PITCH
    return centre


def symmetric_spans(spans, axis_twice):
    """Give each pair's P track its own span joined to the mirror of the N track's, and
    the N track the mirror of that, so that the two tracks mirror each other."""
    spans = dict(spans)
    for p, n in PAIRS:
        low = min(spans[p][0], axis_twice - spans[n][1])
        high = max(spans[p][1], axis_twice - spans[n][0])
        spans[p], spans[n] = (low, high), (axis_twice - high, axis_twice - low)
    return spans


def comparator_tcl(devices, cell, gds_path, connections=None):
    """Return the Magic Tcl that draws the comparator."""
    from kiesa.comparator import CONNECTIONS, PORTS

    connections = connections or CONNECTIONS
    row = plan_row(devices, connections)
    magic = MagicScript(cell, GENERATOR)
    channel = max(unit.top for unit in row.units) + CHANNEL_GAP

    # n-wells of the PMOS groups
    pmos_top = max(unit.top for unit in row.units if unit.device == "pfet")
    for start, end in row.wells:
        magic.paint("nwell", start - NWELL_OVER_TAP, -NWELL_OVER_TAP, end + NWELL_OVER_TAP,
                    pmos_top + NWELL_OVER_TAP)

    # Devices and rings
    lines = []
    for unit in row.units:
        magic.lines.append(f"# {unit.name} unit {unit.index + 1}: {unit.device} "
                           f"W {unit.width / 1000:g} L {unit.length / 1000:g}")
        ends = draw_device(magic, unit)
        draw_ring(magic, unit)
        (drain_x, drain), (gate_x, gate), (source_x, source) = unit.terminals()
        lines += [(drain_x, drain, ends["strip"]), (gate_x, gate, ends["gate"]),
                  (source_x, source, ends["strip"])]
    for unit, side in row.ring_terminals:
        magic.lines.append(f"# ring terminal of {unit.name} unit {unit.index + 1}")
        x, y, net = draw_ring_terminal(magic, unit, side)
        lines.append((x, net, y))

    # Metal2 lines up to the tracks. A line of the signal path reaches past the
    # top of its stack, so that the lines of both nets of a pair have the same
    # length and cross the same tracks.
    spans = {}
    reach = {net: track_centre(net, channel) for net in TRACKS}
    stack_top = max(track_centre(net, channel) for pair in PAIRS for net in pair) \
        + VIA2_PAD // 2
    for pair in PAIRS:
        for net in pair:
            reach[net] = stack_top
    for x, net, start in lines:
        centre = track_centre(net, channel)
        magic.paint("metal2", x - METAL2 // 2, start, x + METAL2 // 2, reach[net])
        via2_stack(magic, x, centre)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    missing = [net for net in TRACKS if net not in spans]
    if missing:
        raise ValueError(f"no device reaches the tracks {', '.join(missing)}")
    spans = symmetric_spans(spans, row.axis_twice)

    # Tracks over their spans, with their labels
    for net in TRACKS:
        centre = track_centre(net, channel)
        low, high = spans[net]
        box = (low - VIA2_PAD // 2, centre - METAL3 // 2, high + VIA2_PAD // 2,
               centre + METAL3 // 2)
        magic.paint("metal3", *box)
        if net in PORTS:
            magic.label(net, "metal3", *box)
        else:
            magic.lines.append(f"box values {um(box[0])} {um(box[1])} {um(box[2])} {um(box[3])}")
            magic.lines.append(f"label {net} c metal3")
    return magic.finish(gds_path)
