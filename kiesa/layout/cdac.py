"""Capacitor array layout"""

import re
from dataclasses import dataclass, field

from kiesa.cdac import DUMMY, SIDES, bottom_net, mixed_row_groups, ports
from kiesa.layout.magic import MagicScript

GENERATOR = "kiesa build cdac (kiesa/layout/cdac.py)"

# Kit rules in nm, each with the rule that Magic's technology file names
RULES = {
    "m3_over_capm": (140, "capm.3"),
    "m3_to_capm": (1340, "capm.11"),
    "via2_to_capm": (100, "capm.8 - via2.4"),
    "via3_to_capm": (80, "capm.5 - via3.4"),
    "capm_over_mimcc": (80, "capm.4 - via3.4"),
    "mimcc": (320, "via3.1 + 2 * via3.4"),
    "via3": (320, "via3.1 + 2 * via3.4"),
    "m3_over_via3": (30, "via3.5 - via3.4"),
    "via2": (280, "via2.1a + 2 * via2.4"),
    "m2_over_via2": (45, "via2.4a - via2.4"),
    "m3_over_via2": (25, "met3.4"),
    "via1": (260, "via.1a + 2 * via.4a"),
    "m2_spacing": (140, "met2.2"),
    "m1_spacing": (140, "met1.2"),
    "m4_width": (300, "met4.1"),
}


def rule(name):
    return RULES[name][0]


# Gap between neighbouring units, the same in both directions. A MiM keeps
# capm.11 from metal3 of another plate and capm.3 of its own metal3 around
# it, so units on different bottom plates cannot sit closer. The central rows
# hold blocks of five groups side by side, so this is the least gap that
# every unit can have to each of its four neighbours.
UNIT_GAP = rule("m3_to_capm") + rule("m3_over_capm")

# KLayout asks 65 nm of metal4 around the 200 nm via3 cut (m4.3), more than
# Magic's 5 nm beyond its 320 nm contact, so metal4 over a contact is 340 nm.
M4_WIDTH = 340

# Metal2 lines carry the via2 landing along their whole length; the edge
# capacitance outweighs the area term, so a wider line costs little
M2_WIDTH = rule("via2") + 2 * rule("m2_over_via2")
M2_PITCH = M2_WIDTH + rule("m2_spacing")

# Metal1 trunks carry the via1 landing along their whole length
M1_WIDTH = M2_WIDTH
M1_PITCH = M1_WIDTH + rule("m1_spacing")

# Metal3 of a plate: an island around each unit and a neck to the next unit
# of its block. On the strip's side of the row's middle the neck is half this
# wide, enough to land a via2; on the other side it reaches past the lines.
# The gap between islands holds no other metal3, which keeps the plate away
# from the fringe of the top-plate strips.
NECK_WIDTH = rule("via2") + 2 * rule("m3_over_via2")

# Metal3 beyond an end dummy that holds the via3 tying its two plates
TIE = rule("via3_to_capm") + rule("via3") + rule("m3_over_via3")

# Metal of a bottom-plate line lies this far inside the plate above it
LINE_INSET = 40

# Clearance of a trunk from the metal3 it does not belong to, set by choice
TRUNK_CLEARANCE = 300
CHANNEL_CLEARANCE = 500

# Metal4 trunks of the top plates, each side of the centre line, kept apart
# because their coupling loads the differential top plates as a parasitic would
TOP_TRUNK_SEPARATION = 3000
TOP_TRUNK = (TOP_TRUNK_SEPARATION // 2, TOP_TRUNK_SEPARATION // 2 + M4_WIDTH)

# Clearance of the VSS bar, which joins the ring rows, from the outer end of the rows
VSS_CLEARANCE = 1000

GRID = 5


def snap_down(value):
    return value // GRID * GRID


@dataclass(frozen=True)
class Box:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int

    def mirrored(self):
        """The box reflected about the array's vertical centre line x = 0."""
        return Box(self.layer, -self.x1, self.y0, -self.x0, self.y1)


@dataclass(frozen=True)
class Unit:
    """One drawn MiM: a binary unit, an end dummy of a row or a dummy of a ring row.

    contact is the height of the centre of its MiM contact above its bottom edge.
    """
    name: str
    kind: str
    top: str
    bottom: str
    side: str
    group: object
    column: int
    row: int
    x: int
    y: int
    contact: int

    @property
    def comment(self):
        if self.kind == "ring":
            return f"{self.name}: ring dummy at x {self.x / 1000:g} um, row {self.row}, VSS"
        where = f"row {self.row} column {self.column}"
        if self.kind == "end":
            return f"{self.name}: side {self.side} end dummy, {where}, both plates {self.bottom}"
        if self.group == DUMMY:
            return f"{self.name}: side {self.side} dummy, {where}, top {self.top}, bottom VSS"
        return f"{self.name}: side {self.side} group {self.bottom}, {where}"


@dataclass
class Geometry:
    side_nm: int
    columns: int
    rows: int
    units: list = field(default_factory=list)
    sections: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)

    @property
    def pitch_nm(self):
        return self.side_nm + UNIT_GAP

    def section(self, comment, boxes):
        self.sections.append((comment, list(boxes)))

    def boxes(self):
        return [box for _, boxes in self.sections for box in boxes]

    def extent(self):
        boxes = self.boxes() + [Box("mimcap", unit.x, unit.y, unit.x + self.side_nm,
                                    unit.y + self.side_nm) for unit in self.units]
        return (min(box.x0 for box in boxes), min(box.y0 for box in boxes),
                max(box.x1 for box in boxes), max(box.y1 for box in boxes))

    @property
    def width_nm(self):
        x0, _, x1, _ = self.extent()
        return x1 - x0

    @property
    def height_nm(self):
        _, y0, _, y1 = self.extent()
        return y1 - y0

    @property
    def area_um2(self):
        return self.width_nm * self.height_nm / 1e6


@dataclass(frozen=True)
class Block:
    """Contiguous units of one group in one row, from the outer edge inward."""
    group: object
    columns: tuple
    xs: tuple


def row_blocks(placement, row, columns, xs):
    """Split a row into blocks of equal group, with the capm left edge of each site."""
    blocks, current = [], []
    for column in range(columns):
        if current and placement[(current[-1], row)] != placement[(column, row)]:
            blocks.append(current)
            current = []
        current.append(column)
    blocks.append(current)
    return [Block(placement[(run[0], row)], tuple(run), tuple(xs[c] for c in run))
            for run in blocks]


@dataclass(frozen=True)
class Route:
    """How the bottom plate of one block reaches the outer edge of its row.

    Inside the row the line runs under the plates, at offset from the row's
    middle on layer; past the row's outer end it runs in metal2 at outer. A
    metal1 line rises to metal2 in jog, the count of jog columns between it
    and the row's end.
    """
    layer: str
    offset: int
    outer: int
    jog: int = 0


def mixed_routes(block_count, sign, near, step):
    """Routes of the blocks of a mixed row, from the outer edge inward.

    Every line runs to the outer edge, so the line of an inner block passes
    under the blocks nearer that edge. sign points from the row's middle to
    its top-plate strip and away from the other mixed row. Between units the
    neck of each plate reaches from the middle past the lines on the side
    away from the strip, so that lines there stay under metal3 of their row.
    Four lines fit under the necks, in metal2 and metal1 in the middle and
    off it. The fifth, of the outermost block, runs on the strip's side,
    where it crosses no gap of another block. Past the row the metal1 lines
    jog out on the strip's side, the one nearer the strip in the inner jog,
    so that no jog crosses a metal1 line.
    """
    if block_count > 5:
        raise ValueError(f"a mixed row of {block_count} blocks has more lines than the "
                         "room under its plates")
    routes = [Route("metal2", sign * near, sign * near),
              Route("metal2", 0, 0),
              Route("metal2", -sign * near, -sign * near),
              Route("metal1", -sign * near, sign * (near + 2 * step), 1),
              Route("metal1", 0, sign * (near + step), 0)]
    return routes[:block_count]


def contact_height(side, row):
    """Height of a binary unit's MiM contact centre above the unit's bottom edge.

    Rows pair up, 0 with 1 and so on, and each pair shares one metal4 strip in
    the gap between its rows, so the contact sits at the edge facing that gap.
    """
    inset = rule("capm_over_mimcc") + rule("mimcc") // 2
    return side - inset if row % 2 == 0 else inset


def centre_group(blocks):
    """Group whose plate holds a row's centre dummy, DUMMY for the centre column on VSS.

    A lone unit at the inner end lands its via2 between itself and the
    centre dummy, which must then lie on its plate. Every other centre dummy
    lies on the centre column's VSS plate, away from the groups, because the
    top-plate strips pass beside it on their way to the trunk.
    """
    inner = blocks[-1]
    return inner.group if len(inner.xs) == 1 else DUMMY


def draw_array(side_nm, placement, columns=16, rows=32):
    """Place every unit, plate, route and tap of sar10_cdac, in nm."""
    if side_nm % GRID:
        raise ValueError(f"unit side {side_nm} nm is off the {GRID} nm grid")
    if rows % 2:
        raise ValueError(f"{rows} rows cannot pair up for their top-plate strips")
    side = side_nm
    half_rows = rows // 2
    pitch = side + UNIT_GAP
    margin = rule("m3_over_capm")
    middle = snap_down(side // 2)
    if middle - rule("mimcc") // 2 < rule("capm_over_mimcc"):
        raise ValueError(f"a {side} nm unit cannot hold its {rule('mimcc')} nm contact")
    if side - 2 * (rule("capm_over_mimcc") + rule("mimcc")) < 0:
        raise ValueError(f"a {side} nm unit cannot hold its contact at one edge")

    # Lines off the middle of a plate, kept under it by LINE_INSET
    near = snap_down(middle + margin - M2_WIDTH // 2 - LINE_INSET)
    # Metal1 lines have the width and spacing of metal2 lines
    if near - M2_WIDTH // 2 < rule("m2_spacing") + M2_WIDTH // 2:
        raise ValueError(f"a {side} nm unit leaves no room beside its middle for a metal2 line")
    # Necks reach past the lines on the side away from the strip
    neck_reach = near + M2_WIDTH // 2 + LINE_INSET
    # Outermost line of a mixed row, one pitch short of the next row's line
    far = near + 3 * M2_PITCH
    if far > pitch:
        raise ValueError(f"the metal2 lines of the mixed rows need {far} nm, "
                         f"more than the row pitch {pitch} nm")

    # Capm left edge of every site of side P, end dummies at columns -1 and columns
    inner_edge = -(TOP_TRUNK[1] + CHANNEL_CLEARANCE + TIE)
    x_inner = inner_edge - side
    xs = {column: x_inner - (columns - column) * pitch for column in range(-1, columns + 1)}
    binary_xs = [xs[column] for column in range(columns)]
    upper, lower = half_rows, half_rows - 1

    geometry = Geometry(side, columns, rows, ports=ports())

    # Outer edge of the rows, the VSS bar and the trunks beyond it
    row_left = xs[-1] - TIE
    vss_x = snap_down(row_left - VSS_CLEARANCE)
    trunk_nets = sorted({placement[site] for site in placement} - {DUMMY}, reverse=True)
    jogs_left = row_left - rule("m1_spacing") - 2 * M1_PITCH - M1_WIDTH
    trunk_right = min(vss_x - M4_WIDTH // 2, jogs_left) - TRUNK_CLEARANCE
    trunk_x = {group: (trunk_right - M1_WIDTH - index * M1_PITCH,
                       trunk_right - index * M1_PITCH)
               for index, group in enumerate(trunk_nets)}

    lines = {group: [] for group in trunk_nets}
    held = [row for row in range(rows)
            if centre_group(row_blocks(placement, row, columns, binary_xs)) != DUMMY]
    plates, routes, vias, drops, ties, column_plates = [], [], [], [], [], []
    stubs, strips = [], []
    half_via = rule("via2") // 2
    half_via1 = rule("via1") // 2
    half_via3 = rule("via3") // 2
    half_m4 = M4_WIDTH // 2
    half_strip = rule("m4_width") // 2
    half_neck = NECK_WIDTH // 2
    for row in range(rows):
        bottom = row * pitch
        row_middle = bottom + middle
        blocks = row_blocks(placement, row, columns, binary_xs)
        centre_plate = centre_group(blocks)
        toward = 1 if row % 2 == 0 else -1
        if len(blocks) == 1:
            routes_of_row = [Route("metal2", 0, 0)]
        else:
            other = lower if row == upper else upper
            if (other - row) * toward > 0:
                raise ValueError(f"mixed row {row} has its strip on the side of the other "
                                 "mixed row, where its lines jog out")
            routes_of_row = mixed_routes(len(blocks), toward, near, M2_PITCH)
        neck = (row_middle - half_neck if toward > 0 else row_middle - neck_reach,
                row_middle + neck_reach if toward < 0 else row_middle + half_neck)
        for index, (block, route) in enumerate(zip(blocks, routes_of_row)):
            # Sites of the plate, with the end dummy of an outermost or innermost block
            sites = list(block.xs)
            if block.columns[0] == 0:
                sites.insert(0, xs[-1])
            if block.columns[-1] == columns - 1 and block.group == centre_plate:
                sites.append(xs[columns])

            # Bottom plate: islands and necks
            for x in sites:
                plates.append(Box("metal3", x - margin, bottom - margin, x + side + margin,
                                  bottom + side + margin))
            for left, right in zip(sites, sites[1:]):
                plates.append(Box("metal3", left + side + margin, neck[0], right - margin,
                                  neck[1]))

            # The dummy's plate joins the centre column on VSS and needs no line
            if block.group == DUMMY:
                if block.columns != (columns - 1,):
                    raise ValueError(f"the dummy of row {row} is not the innermost site, "
                                     "where the centre column holds its plate on VSS")
                continue

            # Via2 in the gap after the block's first unit, or before a lone
            # unit at the outer end. A landing off the neck spans the gap,
            # since Magic's capm.11 accepts metal3 near a MiM only where it
            # runs unbroken from the MiM.
            via_y = row_middle + route.offset
            track_y = row_middle + route.outer
            if len(block.xs) == 1 and block.columns[0] == 0:
                gap = (sites[0] + side, sites[1])
                via_x = gap[1] - rule("via2_to_capm") - rule("via2")
            else:
                start = sites.index(block.xs[0])
                gap = (sites[start] + side, sites[start + 1])
                via_x = gap[0] + rule("via2_to_capm")
            if not neck[0] <= via_y - half_neck < via_y + half_neck <= neck[1]:
                plates.append(Box("metal3", gap[0] + margin, min(via_y - half_neck, neck[0]),
                                  gap[1] - margin, max(via_y + half_neck, neck[1])))
            vias.append(Box("via2", via_x, via_y - half_via, via_x + rule("via2"),
                            via_y + half_via))
            landing = (via_x - rule("m2_over_via2"), via_x + rule("via2") + rule("m2_over_via2"))
            line_start = landing[1]

            # Metal1 under the row, then a jog and via1 up to metal2 past its end
            if route.layer == "metal1":
                routes.append(Box("metal2", landing[0], via_y - M2_WIDTH // 2, landing[1],
                                  via_y + M2_WIDTH // 2))
                centre = via_x + half_via
                drops.append(Box("via1", centre - half_via1, via_y - half_via1,
                                 centre + half_via1, via_y + half_via1))
                jog_right = row_left - rule("m1_spacing") - route.jog * M1_PITCH
                jog_left = jog_right - M1_WIDTH
                routes.append(Box("metal1", jog_left, via_y - M1_WIDTH // 2, landing[1],
                                  via_y + M1_WIDTH // 2))
                routes.append(Box("metal1", jog_left, min(via_y, track_y) - M1_WIDTH // 2,
                                  jog_right, max(via_y, track_y) + M1_WIDTH // 2))
                centre = jog_left + M1_WIDTH // 2
                drops.append(Box("via1", centre - half_via1, track_y - half_via1,
                                 centre + half_via1, track_y + half_via1))
                line_start = jog_right

            # Line to the trunk
            line_end = trunk_x[block.group][0]
            lines[block.group].append(track_y)
            routes.append(Box("metal2", line_end, track_y - M2_WIDTH // 2, line_start,
                              track_y + M2_WIDTH // 2))

        # End dummies: the MiM contact in the middle, tied by metal4 and via3 to
        # the plate beyond the dummy
        for x, outward in ((xs[-1], -1), (xs[columns], 1)):
            centre_x = x + middle
            if outward < 0:
                via_x0 = x - rule("via3_to_capm") - rule("via3")
                plates.append(Box("metal3", x - TIE, row_middle - half_via3 - rule("m3_over_via3"),
                                  x, row_middle + half_via3 + rule("m3_over_via3")))
                bar = (via_x0 - (M4_WIDTH - rule("via3")) // 2, centre_x + half_m4)
            else:
                via_x0 = x + side + rule("via3_to_capm")
                plates.append(Box("metal3", x + side,
                                  row_middle - half_via3 - rule("m3_over_via3"),
                                  x + side + TIE, row_middle + half_via3 + rule("m3_over_via3")))
                bar = (centre_x - half_m4,
                       via_x0 + rule("via3") + (M4_WIDTH - rule("via3")) // 2)
            ties.append(Box("via3", via_x0, row_middle - half_via3, via_x0 + rule("via3"),
                            row_middle + half_via3))
            ties.append(Box("metal4", bar[0], row_middle - half_m4, bar[1],
                            row_middle + half_m4))

        # Stubs from each binary contact to the strip of the row's pair
        contact_y = bottom + contact_height(side, row)
        strip_y = bottom + side + UNIT_GAP // 2 if row % 2 == 0 else bottom - UNIT_GAP // 2
        for x in binary_xs:
            centre_x = x + middle
            low, high = sorted((contact_y, strip_y))
            stubs.append(Box("metal4", centre_x - half_m4, low - half_m4, centre_x + half_m4,
                             high + half_m4))
        if row % 2 == 0 and not {row, row + 1} & set(held):
            strips.append(Box("metal4", xs[0] - UNIT_GAP // 2, strip_y - half_strip,
                              -TOP_TRUNK[0], strip_y + half_strip))
        elif row % 2 == 0:
            # Keep the strip off the centre dummy that lies on a group's plate:
            # it ends in the gap before the centre column and climbs there to
            # the strip of the next pair, away from that dummy
            step = 2 * pitch if row in held else -2 * pitch
            if row + 1 in held and row in held:
                raise ValueError(f"rows {row} and {row + 1} both hold their centre dummy "
                                 "on a group's plate")
            jog_x = xs[columns - 1] + side + UNIT_GAP // 2
            low, high = sorted((strip_y, strip_y + step))
            if low < 0 or high > rows * pitch:
                raise ValueError(f"the strip of rows {row} and {row + 1} has no pair to climb to")
            strips.append(Box("metal4", xs[0] - UNIT_GAP // 2, strip_y - half_strip,
                              jog_x + half_m4, strip_y + half_strip))
            stubs.append(Box("metal4", jog_x - half_m4, low - half_m4, jog_x + half_m4,
                             high + half_m4))

    # Metal1 trunks with their via1s
    trunks, trunk_vias, labels = [], [], []
    for group in trunk_nets:
        left, right = trunk_x[group]
        low, high = min(lines[group]), max(lines[group])
        trunk = Box("metal1", left, low - M2_WIDTH // 2, right, high + M2_WIDTH // 2)
        trunks.append(trunk)
        labels.append(("P", group, trunk))
        centre = left + M1_WIDTH // 2
        for track_y in lines[group]:
            trunk_vias.append(Box("via1", centre - half_via1, track_y - half_via1,
                                  centre + half_via1, track_y + half_via1))

    # Centre column on VSS: islands joined by necks from ring row to ring row,
    # broken around the rows whose centre dummy lies on the plate of a lone unit
    on_vss = [row for row in range(-1, rows + 1) if row not in held]
    centre_x = xs[columns] + middle
    run = []
    for row in on_vss + [None]:
        if run and row != run[-1] + 1:
            if run[0] != -1 and run[-1] != rows:
                raise ValueError(f"rows {run[0]} to {run[-1]} of the centre column reach "
                                 "neither ring row")
            run = []
        if row is None:
            break
        if 0 <= row < rows:
            column_plates.append(Box("metal3", xs[columns] - margin, row * pitch - margin,
                                     xs[columns] + side + margin, row * pitch + side + margin))
        if run:
            column_plates.append(Box("metal3", centre_x - half_neck, run[-1] * pitch + side
                                     + margin, centre_x + half_neck, row * pitch - margin))
        run.append(row)

    # Top-plate trunk
    top_trunk = Box("metal4", -TOP_TRUNK[1], strips[0].y0, -TOP_TRUNK[0], strips[-1].y1)

    side_sections = [
        ("bottom plates, islands and necks of each block, and the end-dummy ties", plates),
        ("metal2 lines of the bottom plates", routes),
        ("via2 from the plates to the lines", vias),
        ("metal1 trunks of the bottom plates", trunks),
        ("via1 from the lines to the trunks and between line layers", trunk_vias + drops),
        ("end dummies, metal4 and via3 from the MiM to its own plate", ties),
        ("centre column, the plate of its dummies on VSS", column_plates),
        ("top plates, one metal4 stub a unit and one strip a pair of rows", stubs + strips
         + [top_trunk]),
    ]

    # Units of both sides
    for side_name, top, _ in SIDES:
        count = {}
        ends = 0
        for row in range(rows):
            blocks = row_blocks(placement, row, columns, binary_xs)
            for column in range(-1, columns + 1):
                if column in (-1, columns):
                    group = blocks[0].group if column < 0 else centre_group(blocks)
                    net = bottom_net(side_name, group)
                    name, kind, unit_top = f"XE{side_name}{ends}", "end", net
                    ends += 1
                    contact = middle
                else:
                    group = placement[(column, row)]
                    index = count.get(group, 0)
                    count[group] = index + 1
                    name = (f"X{side_name}D" if group == DUMMY
                            else f"X{side_name}{group}_{index}")
                    kind, unit_top = "binary", top
                    net = bottom_net(side_name, group)
                    contact = contact_height(side, row)
                x = xs[column]
                if side_name == "N":
                    x = -x - side
                geometry.units.append(Unit(name, kind, unit_top, net, side_name, group, column,
                                           row, x, row * pitch, contact))

    # Both sides, the N side mirrored about x = 0
    for comment, boxes in side_sections:
        geometry.section(f"side P: {comment}", boxes)
    for comment, boxes in side_sections:
        geometry.section(f"side N: {comment}", [box.mirrored() for box in boxes])

    # Ring rows of dummies below and above, joined by the VSS bar of each side
    draw_ring(geometry, xs, columns, pitch, middle, vss_x)

    # Port labels on metal
    for _, group, trunk in labels:
        geometry.labels.append((bottom_net("P", group), trunk))
        geometry.labels.append((bottom_net("N", group), trunk.mirrored()))
    geometry.labels.append(("TOPP", top_trunk))
    geometry.labels.append(("TOPN", top_trunk.mirrored()))
    ring_label_y = -pitch + middle
    geometry.labels.append(("VSS", Box("metal4", -half_m4, ring_label_y - half_m4,
                                       half_m4, ring_label_y + half_m4)))
    return geometry


def draw_ring(geometry, xs, columns, pitch, middle, vss_x):
    """Add the ring rows of dummy units below and above both sides, both plates on VSS.

    Each ring row spans the sites of the end dummies, so that the units of
    the first and last rows see a unit at the array pitch above and below.
    """
    side = geometry.side_nm
    rows = geometry.rows
    margin = rule("m3_over_capm")
    half_m4 = M4_WIDTH // 2
    half_via3 = rule("via3") // 2
    bottom, top = -pitch, rows * pitch
    sites = []
    for row, y in ((-1, bottom), (rows, top)):
        for column in range(-1, columns + 1):
            sites.append((row, xs[column], y))
            sites.append((row, -xs[column] - side, y))
    for index, (row, x, y) in enumerate(sorted(sites, key=lambda site: (site[2], site[1]))):
        column = 0 if x < 0 else 1
        geometry.units.append(Unit(f"XR{index}", "ring", "VSS", "VSS", "ring", None,
                                   column, row, x, y, middle))

    # Plates: one metal3 plate a ring row across both sides
    left = xs[-1] - margin
    plates = [Box("metal3", left, y - margin, -left, y + side + margin) for y in (bottom, top)]
    geometry.section("ring rows: bottom plates", plates)

    # Top plates: a metal4 strip along each ring row out to the VSS bars
    strips = [Box("metal4", vss_x - half_m4, y + middle - half_m4, -vss_x + half_m4,
                  y + middle + half_m4) for y in (bottom, top)]
    bars = [Box("metal4", vss_x - half_m4, bottom + middle, vss_x + half_m4, top + middle)]
    bars.append(bars[0].mirrored())
    geometry.section("ring rows: top plates and the VSS bars that join them", strips + bars)

    # Via3 from the strips to the plates in the gaps beside the end dummies
    vias = []
    for y in (bottom + middle, top + middle):
        for column in (-1, columns - 1):
            x = xs[column] + side + UNIT_GAP // 2
            for centre in (x, -x):
                vias.append(Box("via3", centre - half_via3, y - half_via3, centre + half_via3,
                                y + half_via3))
    geometry.section("ring rows: top plates to bottom plates", vias)

    # Substrate tap under the lower ring row, each side
    tap = tap_boxes(snap_down(xs[0] + side + UNIT_GAP // 2), bottom + middle)
    geometry.section("substrate tap to the ring, side P", tap)
    geometry.section("substrate tap to the ring, side N", [box.mirrored() for box in tap])


def tap_boxes(x, y):
    """A substrate tap at (x, y) with its stack up to the ring's metal3."""
    return [
        Box("psd", x - 400, y - 300, x + 400, y + 300),
        Box("psc", x - 250, y - 85, x + 250, y + 85),
        Box("li", x - 330, y - 85, x + 330, y + 85),
        Box("mcon", x - 250, y - 85, x + 250, y + 85),
        Box("metal1", x - 310, y - 160, x + 310, y + 160),
        Box("via1", x - 130, y - 130, x + 130, y + 130),
        Box("metal2", x - 200, y - 200, x + 200, y + 200),
        Box("via2", x - 140, y - 140, x + 140, y + 140),
    ]


def cdac_tcl(geometry, cell, gds_path):
    """Return the Magic Tcl that draws the array.

    Each unit is one block of lines under a comment that names its group, so
    that a unit can be left out by deleting its block.
    """
    magic = MagicScript(cell, GENERATOR)
    for comment, boxes in geometry.sections:
        magic.lines.append(f"# {comment}")
        for box in boxes:
            magic.paint(box.layer, box.x0, box.y0, box.x1, box.y1)

    # Units: the MiM top plate and its contact to metal4
    side = geometry.side_nm
    middle = snap_down(side // 2)
    half = rule("mimcc") // 2
    for unit in geometry.units:
        magic.lines.append(f"# unit {unit.comment}")
        magic.paint("mimcap", unit.x, unit.y, unit.x + side, unit.y + side)
        # Mirror the contact on the right half
        centre_x = unit.x + middle if unit.x < 0 else unit.x + side - middle
        centre_y = unit.y + unit.contact
        magic.paint("mimcc", centre_x - half, centre_y - half, centre_x + half, centre_y + half)

    # Port labels
    magic.lines.append("# port labels")
    for text, box in geometry.labels:
        magic.label(text, box.layer, box.x0, box.y0, box.x1, box.y1)
    return magic.finish(gds_path)


# Neighbour spacing of the drawn units

UNIT_LINE = re.compile(r"# unit (\S+): (.*)")
BOX_LINE = re.compile(r"box values (-?\d+\.\d+)um (-?\d+\.\d+)um (-?\d+\.\d+)um (-?\d+\.\d+)um")


def read_units(tcl_text):
    """Return {name: (binary, (x0, y0, x1, y1))} of every unit block of a generated Tcl, in nm.

    A unit is binary unless its comment calls it a dummy of a ring row or an
    end dummy. Raises ValueError for a unit block that does not paint one
    mimcap box, or for a Tcl that holds no unit.
    """
    lines = tcl_text.splitlines()
    units = {}
    for index, line in enumerate(lines):
        match = UNIT_LINE.fullmatch(line)
        if not match:
            continue
        name, comment = match.groups()
        body = lines[index + 1:index + 3]
        box = BOX_LINE.fullmatch(body[0]) if body else None
        if len(body) < 2 or not box or body[1] != "paint mimcap":
            raise ValueError(f"unit {name} does not paint one mimcap box after its comment")
        if name in units:
            raise ValueError(f"unit {name} is drawn twice")
        corners = tuple(round(float(value) * 1000) for value in box.groups())
        binary = "ring dummy" not in comment and "end dummy" not in comment
        units[name] = (binary, corners)
    if not units:
        raise ValueError("the Tcl draws no unit")
    return units


def neighbour_gaps(units):
    """Return {name: (left, right, below, above)} of every binary unit, in nm.

    Each entry is the gap to the nearest mimcap that faces that edge of the
    unit with the same extent across it, None where none does. A mimcap that
    faces the edge only in part, off the unit's row or column, stands closer
    than the aligned one or at the same gap counts as a misaligned neighbour
    and gives the gap as a negative number.
    """
    boxes = [corners for _, corners in units.values()]
    result = {}
    for name, (binary, (x0, y0, x1, y1)) in units.items():
        if not binary:
            continue
        gaps = []
        for direction in ("left", "right", "below", "above"):
            best, aligned = None, False
            for other in boxes:
                if other == (x0, y0, x1, y1):
                    continue
                ox0, oy0, ox1, oy1 = other
                if direction in ("left", "right"):
                    facing = oy0 < y1 and oy1 > y0
                    gap = x0 - ox1 if direction == "left" else ox0 - x1
                    same = (oy0, oy1) == (y0, y1)
                else:
                    facing = ox0 < x1 and ox1 > x0
                    gap = y0 - oy1 if direction == "below" else oy0 - y1
                    same = (ox0, ox1) == (x0, x1)
                if not facing or gap < 0:
                    continue
                if best is None or gap < best or (gap == best and not same):
                    best, aligned = gap, same
            gaps.append(best if best is None or aligned else -best)
        result[name] = tuple(gaps)
    return result


def check_neighbours(tcl_text, gap_nm):
    """Raise ValueError naming every binary unit whose four neighbours are not at gap_nm.

    Returns the number of binary units checked.
    """
    gaps = neighbour_gaps(read_units(tcl_text))
    if not gaps:
        raise ValueError("the Tcl draws no binary unit")
    wrong = {name: values for name, values in gaps.items()
             if any(value != gap_nm for value in values)}
    if wrong:
        shown = "; ".join(f"{name} {values}" for name, values in sorted(wrong.items())[:5])
        raise ValueError(f"{len(wrong)} of {len(gaps)} units do not see a neighbour at "
                         f"{gap_nm} nm on every side (left, right, below, above): {shown}")
    return len(gaps)
