"""Capacitor array layout"""

from dataclasses import dataclass, field

from kiesa.cdac import DUMMY, SIDES, bottom_net, mixed_row_groups, ports
from kiesa.layout.magic import MagicScript

GENERATOR = "kiesa build cdac (kiesa/layout/cdac.py)"

# Kit rules in nm, each with the rule that Magic's technology file names
RULES = {
    "capm_spacing": (840, "capm.2a"),
    "m3_over_capm": (140, "capm.3"),
    "m3_to_capm": (1340, "capm.11"),
    "via2_to_capm": (100, "capm.8 - via2.4"),
    "capm_over_mimcc": (80, "capm.4 - via3.4"),
    "mimcc": (320, "via3.1 + 2 * via3.4"),
    "via3": (320, "via3.1 + 2 * via3.4"),
    "via2": (280, "via2.1a + 2 * via2.4"),
    "m2_over_via2": (45, "via2.4a - via2.4"),
    "m3_over_via2": (25, "met3.4"),
    "via1": (260, "via.1a + 2 * via.4a"),
    "m2_spacing": (140, "met2.2"),
    "m1_spacing": (140, "met1.2"),
}


def rule(name):
    return RULES[name][0]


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

# Metal of a bottom-plate line lies this far inside the plate above it, so
# that the plate shields it from the metal4 of the top plate
LINE_INSET = 40

# Clearance of a trunk from the metal3 it does not belong to, set by choice
TRUNK_CLEARANCE = 300
CHANNEL_CLEARANCE = 500

# Metal4 trunks of the top plates, each side of the centre line, kept apart
# because their coupling loads the differential top plates as a parasitic would
TOP_TRUNK_SEPARATION = 3000
TOP_TRUNK = (TOP_TRUNK_SEPARATION // 2, TOP_TRUNK_SEPARATION // 2 + M4_WIDTH)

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

    @property
    def comment(self):
        if self.kind == "ring":
            return f"{self.name}: ring dummy at x {self.x / 1000:g} um, row {self.row}, VSS"
        where = f"row {self.row} column {self.column}"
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
    middle on layer; past the row's outer end it runs in metal2 at outer.
    """
    layer: str
    offset: int
    outer: int


def mixed_routes(block_count, sign, near, step):
    """Routes of the blocks of a mixed row, from the outer edge inward.

    Every line runs to the outer edge, so the line of an inner block passes
    under the blocks nearer that edge. A line beside a plate rather than under
    it runs along the metal4 strip of the top plate for the length of the row
    and couples to it, so each stays under the plates: the outermost block in
    the middle, where only its own plate lies above, the next two in metal2
    off the middle, and the two innermost in metal1 below those. Past the row
    the metal1 lines jog out, away from the other mixed row, and rise to metal2.
    """
    if block_count > 5:
        raise ValueError(f"a mixed row of {block_count} blocks has more lines than the "
                         "room under its plates")
    routes = [Route("metal2", 0, 0), Route("metal2", -sign * near, -sign * near),
              Route("metal2", sign * near, sign * near),
              Route("metal1", sign * near, sign * (near + step)),
              Route("metal1", -sign * near, sign * (near + 2 * step))]
    return routes[:block_count]


def draw_array(side_nm, placement, columns=16, rows=32):
    """Place every unit, plate, route and tap of sar10_cdac, in nm."""
    if side_nm % GRID:
        raise ValueError(f"unit side {side_nm} nm is off the {GRID} nm grid")
    side = side_nm
    half_rows = rows // 2
    column_pitch = side + rule("capm_spacing")
    plate_gap = rule("m3_to_capm") + rule("m3_over_capm")
    row_pitch = side + plate_gap
    margin = rule("m3_over_capm")
    middle = snap_down(side // 2)
    if middle - rule("mimcc") // 2 < rule("capm_over_mimcc"):
        raise ValueError(f"a {side} nm unit cannot hold its {rule('mimcc')} nm contact")

    # Plate ends: half the capm spacing past the last capm of a block, so
    # that every unit has the same metal3 under its metal4 strip, and room
    # for the via2 of a lone unit
    end = max(rule("capm_spacing") // 2,
              rule("via2_to_capm") + rule("via2") + rule("m3_over_via2"))
    block_gap = end + rule("m3_to_capm")

    # Lines off the middle of a plate, kept under it by LINE_INSET
    near = snap_down(middle + margin - M2_WIDTH // 2 - LINE_INSET)
    if near - M2_WIDTH // 2 < M4_WIDTH // 2 + rule("m2_spacing"):
        raise ValueError(f"a {side} nm unit leaves no room beside its metal4 for a metal2 line")
    # Outermost line of a mixed row, one pitch short of the next row's line
    far = near + 3 * M2_PITCH
    if far > row_pitch:
        raise ValueError(f"the metal2 lines of the mixed rows need {far} nm, "
                         f"more than the row pitch {row_pitch} nm")

    # Regular and mixed rows
    regular_width = columns * side + (columns - 1) * rule("capm_spacing")
    upper = half_rows
    lower = half_rows - 1
    groups = mixed_row_groups(columns)
    mixed_width = regular_width + (len(groups) - 1) * (block_gap - rule("capm_spacing"))
    shift = (mixed_width - regular_width) // 2
    if (mixed_width - regular_width) % (2 * GRID):
        raise ValueError("the mixed row cannot be centred on the grid")
    inner_edge = -(TOP_TRUNK[1] + CHANNEL_CLEARANCE + end)
    x0 = inner_edge - (mixed_width - shift)
    centre_x2 = 2 * x0 + regular_width

    # Capm left edge of every site
    xs = {row: [x0 + column * column_pitch for column in range(columns)]
          for row in range(rows)}
    x = x0 - shift
    upper_xs = []
    for column in range(columns):
        if column and placement[(column, upper)] != placement[(column - 1, upper)]:
            x += block_gap - rule("capm_spacing")
        upper_xs.append(x)
        x += column_pitch
    xs[upper] = upper_xs
    xs[lower] = [centre_x2 - upper_xs[columns - 1 - column] - side for column in range(columns)]

    geometry = Geometry(side, columns, rows, ports=ports())

    # Ring column, outside the widest row with room for a plate end
    leftmost = min(min(row_xs) for row_xs in xs.values())
    ring_x = leftmost - block_gap - side
    ring_centre = ring_x + middle

    # Trunks, the busiest group nearest the ring
    trunk_nets = sorted({placement[site] for site in placement} - {DUMMY}, reverse=True)
    trunk_right = ring_x - margin - TRUNK_CLEARANCE
    trunk_x = {group: (trunk_right - M1_WIDTH - index * M1_PITCH,
                       trunk_right - index * M1_PITCH)
               for index, group in enumerate(trunk_nets)}

    lines = {group: [] for group in trunk_nets}
    plates, routes, vias, drops = [], [], [], []
    half_via1 = rule("via1") // 2
    strips = []
    for row in range(rows):
        bottom = row * row_pitch
        row_middle = bottom + middle
        blocks = row_blocks(placement, row, columns, xs[row])
        if len(blocks) == 1:
            routes_of_row = [Route("metal2", 0, 0)]
        else:
            routes_of_row = mixed_routes(len(blocks), 1 if row == upper else -1, near,
                                         M2_PITCH)
        row_left = xs[row][0] - end
        for index, (block, route) in enumerate(zip(blocks, routes_of_row)):
            # Bottom plate
            plates.append(Box("metal3", block.xs[0] - end, bottom - margin,
                              block.xs[-1] + side + end, bottom + side + margin))

            # Via2 in the first gap, or in the plate end of a lone unit
            if len(block.xs) == 1:
                via_x = block.xs[0] - rule("via2_to_capm") - rule("via2")
            else:
                via_x = block.xs[0] + side + (rule("capm_spacing") - rule("via2")) // 2
            via_y = row_middle + route.offset
            track_y = row_middle + route.outer
            half_via = rule("via2") // 2
            vias.append(Box("via2", via_x, via_y - half_via, via_x + rule("via2"),
                            via_y + half_via))
            pad = (via_x - rule("m2_over_via2"), via_x + rule("via2") + rule("m2_over_via2"))
            line_start = pad[1]

            # Metal1 under the row, then a jog and via1 up to metal2 past its end
            if route.layer == "metal1":
                routes.append(Box("metal2", pad[0], via_y - M2_WIDTH // 2, pad[1],
                                  via_y + M2_WIDTH // 2))
                centre = via_x + half_via
                drops.append(Box("via1", centre - half_via1, via_y - half_via1,
                                 centre + half_via1, via_y + half_via1))
                jog_right = row_left - rule("m1_spacing") - (index - 3) * M1_PITCH
                jog_left = jog_right - M1_WIDTH
                routes.append(Box("metal1", jog_left, via_y - M1_WIDTH // 2, pad[1],
                                  via_y + M1_WIDTH // 2))
                routes.append(Box("metal1", jog_left, min(via_y, track_y) - M1_WIDTH // 2,
                                  jog_right, max(via_y, track_y) + M1_WIDTH // 2))
                centre = jog_left + M1_WIDTH // 2
                drops.append(Box("via1", centre - half_via1, track_y - half_via1,
                                 centre + half_via1, track_y + half_via1))
                line_start = jog_right

            # Line to the trunk, or for the dummy to the ring
            if block.group == DUMMY:
                ring_via = ring_centre - half_via
                vias.append(Box("via2", ring_via, track_y - half_via, ring_via + rule("via2"),
                                track_y + half_via))
                line_end = ring_via - rule("m2_over_via2")
            else:
                line_end = trunk_x[block.group][0]
                lines[block.group].append(track_y)
            routes.append(Box("metal2", line_end, track_y - M2_WIDTH // 2, line_start,
                              track_y + M2_WIDTH // 2))

        # Top plate strip to the side's metal4 trunk
        strips.append(Box("metal4", xs[row][0] - end, row_middle - M4_WIDTH // 2,
                          -TOP_TRUNK[0],
                          row_middle + M4_WIDTH // 2))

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

    # Top-plate trunk
    top_trunk = Box("metal4", -TOP_TRUNK[1], middle - M4_WIDTH // 2, -TOP_TRUNK[0],
                    (rows - 1) * row_pitch + middle + M4_WIDTH // 2)

    side_sections = [
        ("bottom plates, one metal3 plate a block", plates),
        ("metal2 lines of the bottom plates", routes),
        ("via2 from the plates to the lines", vias),
        ("metal1 trunks of the bottom plates", trunks),
        ("via1 from the lines to the trunks and between line layers", trunk_vias + drops),
        ("top plates, one metal4 strip a row", strips + [top_trunk]),
    ]

    # Units of both sides
    for side_name, top, _ in SIDES:
        count = {}
        for row in range(rows):
            for column in range(columns):
                group = placement[(column, row)]
                index = count.get(group, 0)
                count[group] = index + 1
                name = (f"X{side_name}D" if group == DUMMY
                        else f"X{side_name}{group}_{index}")
                x = xs[row][column]
                if side_name == "N":
                    x = -x - side
                geometry.units.append(Unit(name, "binary", top, bottom_net(side_name, group),
                                           side_name, group, column, row, x,
                                           row * row_pitch))

    # Both sides, the N side mirrored about x = 0
    for comment, boxes in side_sections:
        geometry.section(f"side P: {comment}", boxes)
    for comment, boxes in side_sections:
        geometry.section(f"side N: {comment}", [box.mirrored() for box in boxes])

    # Ring of dummies
    draw_ring(geometry, xs, ring_x, row_pitch, middle)

    # Substrate tap under the ring, each side
    tap = tap_boxes((ring_x + side + x0) // 2 // GRID * GRID + 600, -row_pitch + middle)
    geometry.section("substrate tap to the ring, side P", tap)
    geometry.section("substrate tap to the ring, side N", [box.mirrored() for box in tap])

    # Port labels on metal
    for _, group, trunk in labels:
        geometry.labels.append((bottom_net("P", group), trunk))
        geometry.labels.append((bottom_net("N", group), trunk.mirrored()))
    geometry.labels.append(("TOPP", top_trunk))
    geometry.labels.append(("TOPN", top_trunk.mirrored()))
    ring_label_y = -row_pitch + middle
    geometry.labels.append(("VSS", Box("metal4", -M4_WIDTH // 2, ring_label_y - M4_WIDTH // 2,
                                       M4_WIDTH // 2, ring_label_y + M4_WIDTH // 2)))
    return geometry


def draw_ring(geometry, xs, ring_x, row_pitch, middle):
    """Add the ring of dummy units around both sides, both plates on VSS."""
    side = geometry.side_nm
    rows, columns = geometry.rows, geometry.columns
    margin = rule("m3_over_capm")
    regular = xs[0]
    bottom, top = -row_pitch, rows * row_pitch
    sites = []

    # Ring rows below and above, over the regular columns and the corners
    for row, y in ((-1, bottom), (rows, top)):
        for x in [ring_x] + regular:
            sites.append((row, x, y))
            sites.append((row, -x - side, y))

    # Ring columns beside the rows
    for row in range(rows):
        sites.append((row, ring_x, row * row_pitch))
        sites.append((row, -ring_x - side, row * row_pitch))
    for index, (row, x, y) in enumerate(sorted(sites, key=lambda site: (site[2], site[1]))):
        column = 0 if x < 0 else 1
        geometry.units.append(Unit(f"XR{index}", "ring", "VSS", "VSS", "ring", None,
                                   column, row, x, y))

    # Plates: two rows and two columns of one metal3 loop
    left, right = ring_x - margin, -ring_x + margin
    plates = [
        Box("metal3", left, bottom - margin, right, bottom + side + margin),
        Box("metal3", left, top - margin, right, top + side + margin),
        Box("metal3", left, bottom - margin, ring_x + side + margin, top + side + margin),
        Box("metal3", -ring_x - side - margin, bottom - margin, right, top + side + margin),
    ]
    geometry.section("ring of dummies: bottom plates", plates)

    # Top plates: a metal4 loop over the ring, tied to the plates by via3
    half = M4_WIDTH // 2
    ring_centre = ring_x + middle
    strips = [
        Box("metal4", ring_centre - half, bottom + middle - half, -ring_centre + half,
            bottom + middle + half),
        Box("metal4", ring_centre - half, top + middle - half, -ring_centre + half,
            top + middle + half),
        Box("metal4", ring_centre - half, bottom + middle - half, ring_centre + half,
            top + middle + half),
        Box("metal4", -ring_centre - half, bottom + middle - half, -ring_centre + half,
            top + middle + half),
    ]
    geometry.section("ring of dummies: top plates", strips)
    via = rule("via3") // 2
    gap_x = (ring_x + side + regular[0]) // 2 // GRID * GRID - 600
    vias = []
    for y in (bottom + middle, top + middle):
        for x in (gap_x, -gap_x):
            vias.append(Box("via3", x - via, y - via, x + via, y + via))
    geometry.section("ring of dummies: top plates to bottom plates", vias)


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
        magic.paint("mimcc", centre_x - half, unit.y + middle - half, centre_x + half,
                    unit.y + middle + half)

    # Port labels
    magic.lines.append("# port labels")
    for text, box in geometry.labels:
        magic.label(text, box.layer, box.x0, box.y0, box.x1, box.y1)
    return magic.finish(gds_path)
