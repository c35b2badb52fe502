"""Top cell layout"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from kiesa.layout.magic import um

GENERATOR = "kiesa build top (kiesa/layout/top.py)"

# Groups of each side, the MSB group first
GROUPS = tuple(range(8, -1, -1))

# Vias in nm: the contact that Magic paints and the metal pads around it. The
# pads enclose each cut by what the KLayout deck asks on two adjacent edges.
VIA1 = 260
VIA1_PAD = 320
VIA2 = 280
VIA2_PAD = 370
VIA3 = 320
VIA3_PAD = 380
VIA4 = 1180
METAL5_PAD = 1600

# Height of the via4's centre above the lower end of a top-plate trunk
VIA4_RISE = 100

# Line widths and the least spacing of each metal, in nm
WIDTH = {"metal1": 370, "metal2": 370, "metal3": 300, "metal4": 340, "metal5": 1600}
SPACING = {"metal1": 140, "metal2": 140, "metal3": 300, "metal4": 300, "metal5": 1600}

# Metal4 verticals are drawn wider than the least width so that a via3 fits
VERTICAL = 400

# Gaps between blocks, set by choice, which keep wells and implants of
# neighbouring cells apart by more than any kit rule asks
BLOCK_GAP = 3000
ROW_GAP = 2000
CELL_GAP = 2500

# Channel between the drivers and the array's trunks: verticals at a pitch that
# leaves room for the via2 beside each via3,
# kept this far from the array's edge and the drivers
CHANNEL_PITCH = 1400
CHANNEL_MARGIN = 1500

# Via2 of a trunk connection sits this far right of its via3, on the metal2 line
VIA_OFFSET = 600

# Supply rails in metal3 below the comparator
RAIL_WIDTH = 2500
RAIL_GAP = 1500

# Search step for the height of a trunk connection
SEARCH_STEP = 10

# Manufacturing grid
GRID = 5

BOX_LINE = re.compile(r"^box values (\S+)um (\S+)um (\S+)um (\S+)um$")


def snap(value):
    """Round down to the manufacturing grid."""
    return value // GRID * GRID


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    @property
    def cx(self):
        return snap((self.x0 + self.x1) // 2)

    @property
    def cy(self):
        return snap((self.y0 + self.y1) // 2)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def mirrored(self):
        """The rectangle reflected about x = 0."""
        return Rect(-self.x1, self.y0, -self.x0, self.y1)

    def grown(self, margin):
        return Rect(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)

    def overlaps(self, other):
        return (self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1
                and other.y0 < self.y1)


def centred(x, y, width, height=None):
    """A rectangle of a width and height around a point."""
    height = width if height is None else height
    return Rect(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def track_vias(view, net):
    """x of every via2 centre on a cell's track, in the cell's frame."""
    layer, track = view.labels[net]
    return sorted(rect.cx for kind, rect in view.boxes
                  if kind == "via2" and track.x0 <= rect.cx <= track.x1
                  and track.y0 <= rect.cy <= track.y1)


def via3_fits(x, track, vias):
    """Whether a via3 at x lands on a track of a cell without a notch.

    Its pad must cover a via2 of the track exactly, or clear every via2's pad
    by the metal3 spacing, since two pads a little apart leave a gap that the
    decks flag.
    """
    if not track.x0 + VIA3_PAD // 2 <= x <= track.x1 - VIA3_PAD // 2:
        return False
    clear = VIA3_PAD // 2 + VIA2_PAD // 2 + SPACING["metal3"]
    return x in vias or all(abs(x - via) >= clear for via in vias)


@dataclass
class View:
    """Painted boxes, labels and ports of a cell, read from its Magic Tcl."""
    name: str
    boxes: list
    labels: dict
    ports: dict

    @property
    def extent(self):
        rects = [rect for _, rect in self.boxes]
        return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                    max(r.x1 for r in rects), max(r.y1 for r in rects))


def read_view(path):
    """Read a cell's painted boxes and labels from the Magic Tcl that Kiesa wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no Magic Tcl at {path}")
    boxes, labels, ports, current, last_label = [], {}, {}, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = BOX_LINE.match(line)
        if match:
            current = Rect(*(round(float(value) * 1000) for value in match.groups()))
            continue
        words = line.split()
        if not words:
            continue
        if words[0] == "paint":
            if current is None or len(words) != 2:
                raise ValueError(f"{path}:{number}: paint without a box")
            boxes.append((words[1], current))
        elif words[0] == "label":
            if current is None or len(words) != 4:
                raise ValueError(f"{path}:{number}: label without a box or layer")
            labels[words[1]] = (words[3], current)
            last_label = words[1]
        elif words[:2] == ["port", "make"]:
            if last_label is None:
                raise ValueError(f"{path}:{number}: port without a label")
            ports[last_label] = labels[last_label]
    if not boxes or not ports:
        raise ValueError(f"{path} paints no box or makes no port")
    return View(path.stem, boxes, labels, ports)


@dataclass(frozen=True)
class Instance:
    """A placed cell: its frame's origin at dx, dy, reflected about x = dx if mirrored."""
    name: str
    view: View
    dx: int
    dy: int
    mirrored: bool = False

    def place(self, rect):
        if self.mirrored:
            return Rect(self.dx - rect.x1, rect.y0 + self.dy, self.dx - rect.x0,
                        rect.y1 + self.dy)
        return rect.moved(self.dx, self.dy)

    def port(self, net):
        if net not in self.view.ports:
            raise ValueError(f"{self.view.name} has no port {net}")
        return self.place(self.view.ports[net][1])

    @property
    def extent(self):
        return self.place(self.view.extent)

    def tcl(self):
        orientation = " h" if self.mirrored else ""
        return (f"getcell {self.view.name}{orientation} child 0 0 parent {um(self.dx)} "
                f"{um(self.dy)}")


@dataclass
class Wiring:
    """The top cell's own boxes, each with its net, and its labels."""
    boxes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    lines: list = field(default_factory=list)

    def comment(self, text):
        self.lines.append(f"# {text}")

    def paint(self, layer, rect, net):
        if rect.x1 <= rect.x0 or rect.y1 <= rect.y0:
            raise ValueError(f"empty {layer} box {rect} on {net}")
        self.boxes.append((layer, rect, net))
        self.lines.append(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
        self.lines.append(f"paint {layer}")

    def label(self, text, layer, rect, port):
        self.labels.append((text, layer, rect, port))
        self.lines.append(f"box values {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)}")
        self.lines.append(f"label {text} c {layer}")
        if port:
            self.lines.append("port make")

    def vertical(self, layer, x, y0, y1, net, width=None):
        width = width or WIDTH[layer]
        low, high = min(y0, y1), max(y0, y1)
        self.paint(layer, Rect(x - width // 2, low - width // 2, x - width // 2 + width,
                               high + width // 2), net)

    def horizontal(self, layer, y, x0, x1, net, width=None):
        width = width or WIDTH[layer]
        low, high = min(x0, x1), max(x0, x1)
        self.paint(layer, Rect(low - width // 2, y - width // 2, high + width // 2,
                               y - width // 2 + width), net)

    def via1(self, x, y, net):
        self.paint("metal1", centred(x, y, VIA1_PAD), net)
        self.paint("metal2", centred(x, y, VIA1_PAD), net)
        self.paint("via1", centred(x, y, VIA1), net)

    def via2(self, x, y, net):
        self.paint("metal2", centred(x, y, VIA2_PAD), net)
        self.paint("metal3", centred(x, y, VIA2_PAD), net)
        self.paint("via2", centred(x, y, VIA2), net)

    def via3(self, x, y, net):
        self.paint("metal3", centred(x, y, VIA3_PAD), net)
        self.paint("metal4", centred(x, y, VERTICAL), net)
        self.paint("via3", centred(x, y, VIA3), net)

    def via4(self, x, y, net):
        self.paint("metal5", centred(x, y, METAL5_PAD), net)
        self.paint("via4", centred(x, y, VIA4), net)

    def conflicts(self, obstacles=()):
        """Pairs of boxes of different nets closer than their metal's spacing.

        obstacles are (layer, rect) boxes of the cells below, of no net of the
        top cell's own, which every box of that layer must clear.
        """
        found = []
        metals = [(layer, rect, net) for layer, rect, net in self.boxes if layer in SPACING]
        for index, (layer, rect, net) in enumerate(metals):
            grown = rect.grown(SPACING[layer])
            for other_layer, other, other_net in metals[index + 1:]:
                if other_layer == layer and other_net != net and grown.overlaps(other):
                    found.append((layer, net, rect, other_net, other))
            for other_layer, other in obstacles:
                if other_layer == layer and grown.overlaps(other):
                    found.append((layer, net, rect, "the cell below", other))
        return found


def free_height(trunk, start_x, blocked, taken, line):
    """Height of a metal2 line from start_x to a trunk that clears every blocked box.

    blocked holds the metal2 boxes of the array; taken the heights of lines
    already chosen. The search starts at the trunk's middle and steps out
    both ways, within the array's height.
    """
    space = SPACING["metal2"]
    half = line // 2
    reach = Rect(start_x, 0, trunk.x1 + space, 0)
    keep_out = []
    for rect in blocked:
        if rect.x0 < reach.x1 and rect.x1 > reach.x0:
            keep_out.append((rect.y0 - space - half, rect.y1 + space + half))
    keep_out += [(y - line - space, y + line + space) for y in taken]
    middle = trunk.cy
    for step in range(0, 200000 // SEARCH_STEP):
        for y in (middle + step * SEARCH_STEP, middle - step * SEARCH_STEP):
            if all(not low < y < high for low, high in keep_out):
                return y
    raise ValueError(f"no free height for a line to the trunk at x {trunk.x0} nm")


@dataclass
class Plan:
    instances: list
    wiring: Wiring
    connections: dict
    extent: Rect


def plan_top(views):
    """Place the blocks of sar10 and draw its wiring; views holds each cell's View."""
    wiring = Wiring()
    instances = []
    cdac_view = views["sar10_cdac"]
    cdac = Instance("array", cdac_view, 0, 0)
    instances.append(cdac)
    array = cdac.extent

    # Comparator's input tracks centred on x = 0
    comp_view = views["sar10_comp"]
    comp_extent = comp_view.extent
    comp_dx = -comp_view.ports["INP"][1].cx

    # Sampling switches below the array, the N side the mirror of the P side,
    # moved out until the via of each TOP lands on the comparator's input track
    sample_view = views["sar10_sample"]
    sample_extent = sample_view.extent
    top_via = track_vias(sample_view, "TOP")
    if len(top_via) != 1:
        raise ValueError(f"the sampling switch's TOP track has {len(top_via)} vias, not one")
    inputs = {net: (comp_view.ports[net][1].moved(comp_dx, 0),
                    [x + comp_dx for x in track_vias(comp_view, net)]) for net in ("INP", "INN")}
    sample_dx = -BLOCK_GAP // 2 - sample_extent.x1
    for _ in range(10000):
        x = sample_dx + top_via[0]
        if via3_fits(x, *inputs["INP"]) and via3_fits(-x, *inputs["INN"]):
            break
        sample_dx -= GRID
    else:
        raise ValueError("no place of the sampling switches lets TOP reach the comparator")
    top_of_samples = array.y0 - 2 * BLOCK_GAP - METAL5_PAD
    sample_dy = top_of_samples - sample_extent.y1
    sample_p = Instance("sample_p", sample_view, sample_dx, sample_dy)
    sample_n = Instance("sample_n", sample_view, -sample_dx, sample_dy, mirrored=True)
    instances += [sample_p, sample_n]

    # Comparator below them
    bus_y = min(sample_p.extent.y0, sample_n.extent.y0) - BLOCK_GAP
    comp_dy = bus_y - BLOCK_GAP - comp_extent.y1
    comp = Instance("comparator", comp_view, comp_dx, comp_dy)
    instances.append(comp)

    # Supply rails below the comparator
    vss_rail_y = comp.extent.y0 - BLOCK_GAP - RAIL_WIDTH // 2
    vdd_rail_y = vss_rail_y - RAIL_WIDTH - RAIL_GAP

    # Driver columns beside the array, one row a group
    rows, connections = plan_drivers(views, array, cdac_view, wiring)
    for side in ("P", "N"):
        instances += [row[side] for row in rows]
        instances += [row[f"pre{side}"] for row in rows]

    # Rails spanning every block
    blocks = [instance.extent for instance in instances]
    left = min(rect.x0 for rect in blocks) - BLOCK_GAP
    right = max(rect.x1 for rect in blocks) + BLOCK_GAP
    half = max(-left, right)
    wiring.comment("supply rails")
    wiring.horizontal("metal3", vss_rail_y, -half, half, "VSS", RAIL_WIDTH)
    wiring.horizontal("metal3", vdd_rail_y, -half, half, "VDD", RAIL_WIDTH)
    wiring.label("VSS", "metal3", centred(0, vss_rail_y, 2 * half, RAIL_WIDTH), True)
    wiring.label("VDD", "metal3", centred(0, vdd_rail_y, 2 * half, RAIL_WIDTH), True)
    rails = {"VSS": vss_rail_y, "VDD": vdd_rail_y}

    def strap(x, y, net):
        """Drop a metal4 strap from a track at x, y to its rail."""
        wiring.via3(x, y, net)
        wiring.vertical("metal4", x, y, rails[net], net, VERTICAL)
        wiring.via3(x, rails[net], net)

    # Top plates: metal5 out of the array over its lower ring row, then metal4
    jog_y = array.y0 - BLOCK_GAP // 2 - METAL5_PAD // 2
    low_input = min(comp.port("INP").cy, comp.port("INN").cy)
    for sample, net, landing in ((sample_p, "TOPP", "INP"), (sample_n, "TOPN", "INN")):
        trunk = cdac.port(net)
        track = sample.port("TOP")
        x = track.cx
        wiring.comment(f"top plate {net}: via4 at the trunk's lower end, metal5 jog, metal4 down")

        # Centre the via4 just above the trunk's end, so that its metal4
        # reaches below the trunk and clears the end dummies' ties above
        via_y = trunk.y0 + VIA4_RISE
        wiring.via4(trunk.cx, via_y, net)
        wiring.vertical("metal5", trunk.cx, via_y, jog_y, net)
        wiring.horizontal("metal5", jog_y, trunk.cx, x, net)
        wiring.via4(x, jog_y, net)

        # Reach the lower input track on each side, so that the two lines
        # have one length and cross the same tracks
        wiring.vertical("metal4", x, jog_y, low_input, net, VERTICAL)
        wiring.via3(x, track.cy, net)
        wiring.via3(x, comp.port(landing).cy, net)
        wiring.label(net, "metal4", centred(x, (jog_y + track.cy) // 2, VERTICAL), False)

    # Sampling clock: a strap from each switch to a bus between the blocks
    wiring.comment("SAMPLE bus")
    sample_track = sample_p.port("SAMPLE")
    sample_x = sample_dx + track_vias(sample_view, "SAMPLE")[-1]
    for x in (sample_x, -sample_x):
        wiring.via3(x, sample_track.cy, "SAMPLE")
        wiring.vertical("metal4", x, sample_track.cy, bus_y, "SAMPLE", VERTICAL)
        wiring.via3(x, bus_y, "SAMPLE")
    wiring.horizontal("metal3", bus_y, sample_x, -sample_x, "SAMPLE")
    wiring.label("SAMPLE", "metal3", centred(0, bus_y, 2 * VIA3_PAD, WIDTH["metal3"]), True)

    # Supplies of the sampling switches
    wiring.comment("supplies of the sampling switches")
    for net in ("VSS", "VDD"):
        x = sample_dx + track_vias(sample_view, net)[-1]
        strap(x, sample_p.port(net).cy, net)
        strap(-x, sample_n.port(net).cy, net)

    # Array VSS: the ends of the lower ring row's strip, at the VSS bars
    wiring.comment("array VSS from both ends of its lower ring row")
    label = cdac_view.ports["VSS"][1]
    strips = [rect for layer, rect in cdac_view.boxes
              if layer == "metal4" and rect.x0 <= label.x0 and rect.x1 >= label.x1
              and rect.y0 <= label.y0 and rect.y1 >= label.y1]
    if not strips:
        raise ValueError("no metal4 of the array holds its VSS label")
    strip = max(strips, key=lambda rect: rect.x1 - rect.x0)
    for x in (strip.x0 + WIDTH["metal4"] // 2, strip.x1 - WIDTH["metal4"] // 2):
        wiring.vertical("metal4", x, strip.cy, rails["VSS"], "VSS", WIDTH["metal4"])
        wiring.via3(x, rails["VSS"], "VSS")

    # Comparator supplies at both ends of its tracks, and its ports
    wiring.comment("comparator supplies and ports")
    for net in ("VSS", "VDD"):
        track = comp.port(net)
        vias = track_vias(comp_view, net)
        for x in (vias[0] + comp_dx, vias[-1] + comp_dx):
            strap(x, track.cy, net)
    for net in ("LATCH", "OUTP", "OUTN"):
        wiring.label(net, "metal3", comp.port(net), True)
    wiring.label("VINP", "metal3", sample_p.port("VIN"), True)
    wiring.label("VINN", "metal3", sample_n.port("VIN"), True)

    # Supplies of the driver columns, one strap a net and column
    wiring.comment("supplies of the driver columns")
    for key in ("P", "N", "preP", "preN"):
        for net in ("VSS", "VDD"):
            tracks = [row[key].port(net) for row in rows]
            first = row_via(rows[0][key], net)
            for row, track in zip(rows, tracks):
                if row_via(row[key], net) != first:
                    raise ValueError(f"the {net} vias of the driver column at {key} do not "
                                     "line up")
                wiring.via3(first, track.cy, net)
            x = first
            wiring.vertical("metal4", x, max(t.cy for t in tracks), rails[net], net, VERTICAL)
            wiring.via3(x, rails[net], net)

    blocks = [instance.extent for instance in instances] + [rect for _, rect, _ in wiring.boxes]
    extent = Rect(min(r.x0 for r in blocks), min(r.y0 for r in blocks),
                  max(r.x1 for r in blocks), max(r.y1 for r in blocks))
    return Plan(instances, wiring, connections, extent)


def row_via(instance, net):
    """x of the via2 at the end of a driver's track nearer the array, placed."""
    vias = [instance.place(Rect(x, 0, x, 0)).x0 for x in track_vias(instance.view, net)]
    return min(vias) if instance.mirrored else max(vias)


def plan_drivers(views, array, cdac_view, wiring):
    """Place a row of input inverter and group driver for each group, both sides.

    The pin DPk drives an input inverter, a sar10_driver0, whose output drives
    the group's driver, so that a high pin raises the group. Each driver's
    output runs in metal3 to a metal4 vertical of the channel beside the
    array, down or up to the height of its trunk connection, and in metal2
    to the group's metal1 trunk. The N side is the mirror image.
    """
    cdac = Instance("array", cdac_view, 0, 0)
    blocked = [rect for layer, rect in cdac_view.boxes if layer == "metal2"]
    channel_left = array.x0 - 2 * CHANNEL_MARGIN - len(GROUPS) * CHANNEL_PITCH
    verticals = {}
    heights, taken = {}, []
    for group in GROUPS:
        trunk = cdac.port(f"DP{group}")
        heights[group] = free_height(trunk, channel_left, blocked, taken, WIDTH["metal2"])
        taken.append(heights[group])
    order = sorted(GROUPS, key=lambda group: -heights[group])
    for index, group in enumerate(order):
        verticals[group] = array.x0 - CHANNEL_MARGIN - index * CHANNEL_PITCH

    # Rows from the top, centred on the trunk connections, shifted until no
    # output line comes near another net's metal3
    pre_view = views["sar10_driver0"]
    column_right = channel_left - CHANNEL_MARGIN
    sizes = []
    for group in order:
        view = views[f"sar10_driver{group}"]
        shift = view.ports["IN"][1].cy - pre_view.ports["OUT"][1].cy
        low = min(view.extent.y0, pre_view.extent.y0 + shift)
        high = max(view.extent.y1, pre_view.extent.y1 + shift)
        sizes.append((group, view, shift, low, high))
    total = sum(high - low for *_, low, high in sizes) + ROW_GAP * (len(sizes) - 1)
    middle = (max(heights.values()) + min(heights.values())) // 2
    for offset in [0] + [sign * step * 500 for step in range(1, 21) for sign in (1, -1)]:
        trial = Wiring()
        rows = place_rows(sizes, pre_view, column_right, middle + total // 2 + offset)
        draw_connections(trial, rows, cdac, heights, verticals)
        if not [c for c in trial.conflicts() if c[0] in ("metal3", "metal4")]:
            break
    else:
        raise ValueError("no shift of the driver rows keeps their output lines clear")
    wiring.comment("group drivers: input inverter, driver and the line to each trunk")
    draw_connections(wiring, rows, cdac, heights, verticals)
    return rows, heights


def place_rows(sizes, pre_view, column_right, top):
    """Place the rows downward from top; return one dict a row."""
    rows = []
    for group, view, shift, low, high in sizes:
        dy = top - high
        dx = column_right - view.extent.x1
        pre_dx = dx + view.extent.x0 - CELL_GAP - pre_view.extent.x1
        rows.append({
            "group": group,
            "P": Instance(f"driver_p{group}", view, dx, dy),
            "N": Instance(f"driver_n{group}", view, -dx, dy, mirrored=True),
            "preP": Instance(f"input_p{group}", pre_view, pre_dx, dy + shift),
            "preN": Instance(f"input_n{group}", pre_view, -pre_dx, dy + shift, mirrored=True),
        })
        top = dy + low - ROW_GAP
    return rows


def draw_connections(wiring, rows, cdac, heights, verticals):
    """Draw both sides' input, output and trunk lines of every row."""
    for row in rows:
        group = row["group"]
        for side, sign in (("P", 1), ("N", -1)):
            driver, pre = row[side], row[f"pre{side}"]
            bottom = f"B{side}{group}"
            gate = f"G{side}{group}"

            # Input inverter to driver
            into = driver.port("IN")
            out = pre.port("OUT")
            inner = out.x1 if sign > 0 else out.x0
            wiring.horizontal("metal3", into.cy, inner, into.x0 if sign > 0 else into.x1, gate)
            wiring.label(f"D{side}{group}", "metal3", pre.port("IN"), True)

            # Driver output to its channel vertical
            out = driver.port("OUT")
            x = sign * verticals[group]
            y = heights[group]
            wiring.horizontal("metal3", out.cy, out.x1 if sign > 0 else out.x0, x, bottom)
            wiring.via3(x, out.cy, bottom)
            wiring.vertical("metal4", x, out.cy, y, bottom, VERTICAL)
            wiring.via3(x, y, bottom)

            # Metal2 to the trunk, which grows in metal1 where it ends short
            # Draw the metal3 between the two vias as tall as their pads, which
            # would otherwise leave a notch between them
            via_x = x + sign * VIA_OFFSET
            wiring.horizontal("metal3", y, x, via_x, bottom, VIA3_PAD)
            wiring.via2(via_x, y, bottom)
            trunk = cdac.port(f"D{side}{group}")
            wiring.horizontal("metal2", y, via_x, trunk.cx, bottom)
            wiring.via1(trunk.cx, y, bottom)
            if y + VIA1_PAD // 2 > trunk.y1:
                wiring.paint("metal1", Rect(trunk.x0, trunk.y1 - VIA1_PAD, trunk.x1,
                                            y + VIA1_PAD // 2), bottom)
            if y - VIA1_PAD // 2 < trunk.y0:
                wiring.paint("metal1", Rect(trunk.x0, y - VIA1_PAD // 2, trunk.x1,
                                            trunk.y0 + VIA1_PAD), bottom)
            wiring.label(bottom, "metal2", centred((via_x + trunk.cx) // 2, y, VIA2_PAD), False)


def top_tcl(plan, cells, cell, gds_path):
    """Return the Magic Tcl that reads the cells' GDS, places them and draws the wiring."""
    lines = [f"# Generated by {GENERATOR}; do not edit", "drc off"]
    for name in cells:
        lines.append(f"gds read build/gds/{name}.gds")
    lines.append(f"load {cell}")
    for instance in plan.instances:
        lines.append(f"# {instance.name}")
        lines.append(instance.tcl())
    lines += plan.wiring.lines
    lines += ["select top cell", "port renumber", f"gds write {gds_path}", "quit -noprompt"]
    return "\n".join(lines) + "\n"
