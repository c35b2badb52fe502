"""Waffle switch layout"""

from dataclasses import dataclass

from kiesa.layout.finger import HVI_MARGIN_NM, NPC_MARGIN_NM
from kiesa.layout.magic import MagicScript, Outline, um
from kiesa.ron import RATIO_B

GENERATOR = "kiesa build switches (kiesa/layout/waffle.py)"
STYLES = ("waffle", "asymmetric_waffle")

# Gap from the diffusion to the poly frame, well above poly.4
FRAME_GAP_NM = 200

# Poly frame width, the poly.1a width plus margin
FRAME_WIDTH_NM = 200

# Source and drain bus width
BUS_WIDTH_NM = 300

# Gap from the lowest source or drain metal to the body tap metal
TAP_METAL_GAP_NM = 200

# Gap from the poly frame to the body tap
TAP_POLY_GAP_NM = 200

# Gap from the gate contact poly to the body tap, above licon.14
GATE_TAP_GAP_NM = 300


@dataclass(frozen=True)
class WafflePlan(Outline):
    """Placement of a waffle switch, in nanometres, diffusion corner at the origin."""
    device: str
    style: str
    horizontal_lines: int
    vertical_lines: int
    length: int
    space_x: int
    space_y: int
    margin: int
    pad_half_x: int
    pad_half_y: int
    metal_gap: int
    line_width: int
    tap_bottom: int
    tap_top: int
    tap_left: int
    gate_left: int
    gate_bottom: int
    gate_size: int
    bottom: int
    top: int
    left: int
    right: int

    @property
    def diffusion_width(self):
        return 2 * self.margin + self.vertical_lines * self.length \
            + (self.vertical_lines - 1) * self.space_x

    @property
    def diffusion_height(self):
        return 2 * self.margin + self.horizontal_lines * self.length \
            + (self.horizontal_lines - 1) * self.space_y

    def vertical_line_left(self, index):
        return self.margin + index * (self.length + self.space_x)

    def horizontal_line_bottom(self, index):
        return self.margin + index * (self.length + self.space_y)

    def column_centre(self, column):
        """Contact centre of opening column 0 to vertical_lines."""
        return _opening_centre(column, self.vertical_lines, self.margin, self.length,
                               self.space_x, self.edge_offset)

    def row_centre(self, row):
        """Contact centre of opening row 0 to horizontal_lines."""
        return _opening_centre(row, self.horizontal_lines, self.margin, self.length,
                               self.space_y, self.edge_offset)

    @property
    def edge_offset(self):
        """Distance from the outermost line to the centre of an edge contact."""
        return self.space_x // 2

    def terminal(self, column, row):
        """Source or drain of an opening, in a checkerboard."""
        return "S" if (column + row) % 2 == 0 else "D"

    @property
    def columns(self):
        return range(self.vertical_lines + 1)

    @property
    def rows(self):
        return range(self.horizontal_lines + 1)

    @property
    def pad_left(self):
        return self.column_centre(0) - self.pad_half_x

    @property
    def pad_right(self):
        return self.column_centre(self.vertical_lines) + self.pad_half_x

    @property
    def pad_bottom(self):
        return self.row_centre(0) - self.pad_half_y

    @property
    def pad_top(self):
        return self.row_centre(self.horizontal_lines) + self.pad_half_y

    def metal_line_centre(self, index):
        """Centre of orthogonal metal line 0 to horizontal_lines + 1."""
        if index == 0:
            return self.row_centre(0) - (self.length + self.space_y) // 2
        if index == self.horizontal_lines + 1:
            return self.row_centre(self.horizontal_lines) + (self.length + self.space_y) // 2
        return self.horizontal_line_bottom(index - 1) + self.length // 2

    def metal_line_terminal(self, index):
        return "S" if index % 2 == 0 else "D"

    @property
    def metal_bottom(self):
        """Lowest edge of the source and drain metal."""
        if self.style == "asymmetric_waffle":
            return self.metal_line_centre(0) - self.line_width // 2
        return self.pad_bottom - self.metal_gap - BUS_WIDTH_NM

    @property
    def metal_top(self):
        if self.style == "asymmetric_waffle":
            return self.metal_line_centre(self.horizontal_lines + 1) + self.line_width // 2
        return self.pad_top + self.metal_gap + BUS_WIDTH_NM

    @property
    def source_bus(self):
        """Left bus of the sources, (x0, y0, x1, y1)."""
        x1 = self.pad_left - self.metal_gap
        top = self.metal_top if self.style == "asymmetric_waffle" else self.pad_top
        return (x1 - BUS_WIDTH_NM, self.metal_bottom, x1, top)

    @property
    def drain_bus(self):
        """Right bus of the drains, (x0, y0, x1, y1)."""
        x0 = self.pad_right + self.metal_gap
        bottom = self.metal_bottom if self.style == "asymmetric_waffle" else self.pad_bottom
        return (x0, bottom, x0 + BUS_WIDTH_NM, self.metal_top)

    @property
    def frame(self):
        """Outer edge of the poly frame, (x0, y0, x1, y1)."""
        outside = FRAME_GAP_NM + FRAME_WIDTH_NM
        return (-outside, -outside, self.diffusion_width + outside,
                self.diffusion_height + outside)


def _opening_centre(index, lines, margin, length, space, edge_offset):
    """Contact centre of one opening along one axis.

    An edge contact keeps licon.11 from the outermost line, so it sits
    edge_offset outside it; an inner contact sits in the middle of its opening.
    """
    if not 0 <= index <= lines:
        raise ValueError(f"opening {index} lies outside an array of {lines} lines")
    if index == 0:
        return margin - edge_offset
    if index == lines:
        return margin + (lines - 1) * (length + space) + length + edge_offset
    return margin + index * (length + space) - space // 2


def plan_waffle(rules, device, style, horizontal_lines, vertical_lines, opening_nm=None,
                margin_nm=None):
    """Place a waffle switch of the given gate line counts from the rule file.

    Every crossing of two gate lines over diffusion is a bent transistor, which
    Magic's full rules refuse under poly.11 (rect_only allfets, "No bends in
    transistors"); the kit's KLayout deck has no such check.

    opening_nm and margin_nm widen the openings and the edge margin beyond
    one contact, for the cut waffle (kiesa/layout/cut_waffle.py).
    """
    if device not in ("nfet", "pfet"):
        raise ValueError(f"unknown device {device}")
    if style not in STYLES:
        raise ValueError(f"unknown waffle style {style!r}, not one of {STYLES}")
    for count in (horizontal_lines, vertical_lines):
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"a waffle switch needs at least one line each way, "
                             f"not {horizontal_lines} x {vertical_lines}")

    # Array
    length = rules.nm("d1")
    space_x = rules.nm("d5") if opening_nm is None else opening_nm
    space_y = space_x + (rules.nm("d6") if style == "asymmetric_waffle" else 0)
    licon = rules.nm("licon_width")
    contact_space = 2 * rules.nm("licon_to_gate") + licon
    if opening_nm is None and space_x != contact_space:
        raise ValueError(f"d5 {space_x} nm differs from the contact spacing {contact_space} nm, "
                         "so the openings would not sit on one pitch")
    if space_x < contact_space:
        raise ValueError(f"opening {space_x} nm is narrower than the contact spacing "
                         f"{contact_space} nm")
    margin = (rules.nm("licon_to_gate") + licon + rules.nm("diffusion_over_licon_end"))
    if margin_nm is not None:
        if margin_nm < margin:
            raise ValueError(f"edge margin {margin_nm} nm is below the {margin} nm that an "
                             "edge contact needs")
        margin = margin_nm

    # Contact pads and orthogonal lines
    pad_half_x = licon // 2 + rules.nm("met1_over_mcon_end")
    metal_gap = rules.nm("met1_spacing")
    if style == "asymmetric_waffle":
        pad_half_y = licon // 2 + rules.nm("met1_over_mcon")

        # An edge contact sits (d1 + d5)/2 from the centre of the outermost
        # line whatever d6 is, so that distance bounds every line's width
        line_width = (length + space_x - 2 * pad_half_y - 2 * metal_gap) // 10 * 10
        if line_width < rules.nm("met1_width"):
            raise ValueError(f"the orthogonal metal1 line between the pads is {line_width} nm, "
                             "below met1.1; the rule file's d6 is too small")
    else:
        pad_half_y = pad_half_x
        line_width = 0

    # Array and metal alone, from which the tap and outline follow
    array = WafflePlan(device, style, horizontal_lines, vertical_lines, length, space_x,
                       space_y, margin, pad_half_x, pad_half_y, metal_gap, line_width,
                       0, 0, 0, 0, 0, 0, 0, 0, 0, 0)
    frame = array.frame

    # Body tap, below the source and drain metal
    tap_height = licon + 2 * rules.nm("diffusion_over_licon_end")
    tap_top = min(array.metal_bottom - TAP_METAL_GAP_NM + rules.nm("met1_over_mcon"),
                  frame[1] - TAP_POLY_GAP_NM, -rules.nm("diffusion_to_tap"))
    tap_bottom = tap_top - tap_height

    # Gate contact beside the tap, on a poly tab from the frame
    gate_size = licon + 2 * rules.nm("poly_over_licon_end")
    gate_left = frame[0]
    gate_bottom = (tap_bottom + tap_top) // 2 - gate_size // 2
    tap_left = gate_left + gate_size + GATE_TAP_GAP_NM
    if array.diffusion_width - tap_left < licon + 2 * rules.nm("tap_over_licon_end"):
        raise ValueError("the body tap beside the gate contact is too short for its contact")

    # Bounding box of every layer
    nfet = device == "nfet"
    well = HVI_MARGIN_NM if nfet else rules.nm("nwell_over_pdiffusion")
    tap_well = HVI_MARGIN_NM if nfet else rules.nm("nwell_over_ntap")
    contact_left = gate_left + rules.nm("poly_over_licon_end")
    contact_bottom = gate_bottom + rules.nm("poly_over_licon_end")
    left = min(array.source_bus[0], gate_left, contact_left - NPC_MARGIN_NM, -well)
    right = max(array.drain_bus[2], frame[2], array.diffusion_width + well)
    bottom = min(tap_bottom - tap_well, gate_bottom, contact_bottom - NPC_MARGIN_NM)
    top = max(array.metal_top, frame[3], array.diffusion_height + well)
    return WafflePlan(device, style, horizontal_lines, vertical_lines, length, space_x,
                      space_y, margin, pad_half_x, pad_half_y, metal_gap, line_width,
                      tap_bottom, tap_top, tap_left, gate_left, gate_bottom, gate_size,
                      bottom, top, left, right)


# Gate arms and crossings

def arm_width_nm(plan):
    """Summed length of the gate arms, each arm counted once.

    An arm is a line piece between two crossings, or between the outermost
    crossing and the diffusion edge. Its two long sides face openings of
    opposite type, so it is a plain channel as wide as it is long. An end arm
    is as long as the edge margin, and its end on the diffusion edge carries
    no current.
    """
    horizontal = plan.horizontal_lines * ((plan.vertical_lines - 1) * plan.space_x
                                          + 2 * plan.margin)
    vertical = plan.vertical_lines * ((plan.horizontal_lines - 1) * plan.space_y
                                      + 2 * plan.margin)
    return horizontal + vertical


def crossing_count(plan):
    return plan.horizontal_lines * plan.vertical_lines


def effective_ratio(plan, ratio_b=RATIO_B):
    """Kiesa's (W/L)eff of the whole drawn array: arms plus crossings.

    An elementary cell of 2 (d1 + d5)^2 holds four arms of d5/d1 and two
    crossings of (W/L)B, which gives the reference paper's
    4 d5/d1 + 2 (W/L)B. The drawn array is counted arm by arm. An end arm,
    from the outermost crossing to the diffusion edge, lies between two edge
    or corner openings and counts as a plain channel of margin/d1
    (0.285/0.5 here); its end on the field adds nothing.
    """
    return arm_width_nm(plan) / plan.length + crossing_count(plan) * ratio_b


@dataclass(frozen=True)
class ExtractedSize:
    """The device that Magic extracts from a drawn waffle gate."""
    width_nm: int
    length_nm: int
    devices: int

    @property
    def w_over_l(self):
        return self.devices * self.width_nm / self.length_nm


def extracted_size(plan):
    """Predict Magic's device from the drawn gate.

    The gate lines form one connected transistor region, so Magic extracts one
    device. Its W is the summed arm length, which is also half the gate edge
    that borders source or drain diffusion, and its L is the line width. The
    crossings border no diffusion and add nothing. signoff extract gives
    exactly this on arrays of 2 x 2, 3 x 3, 3 x 2, 2 x 3 and on every
    generated waffle switch.
    """
    return ExtractedSize(arm_width_nm(plan), plan.length, 1)


# Array size

@dataclass(frozen=True)
class WaffleSize:
    horizontal_lines: int
    vertical_lines: int
    w_over_l: float
    area_um2: float


def size_waffle(required_ratio, ratio_of, area_of, lines_max):
    """Smallest-area array whose (W/L)eff meets the need.

    ratio_of(horizontal, vertical) gives (W/L)eff and area_of(horizontal,
    vertical) the drawn area. Every array of 1 to lines_max lines each way is
    tried, so the search is exhaustive and repeatable; of equal areas the
    first found, with the fewest horizontal lines, is kept.
    """
    if isinstance(lines_max, bool) or not isinstance(lines_max, int) or lines_max < 1:
        raise ValueError(f"lines_max {lines_max!r} is not a positive line count")
    if not required_ratio > 0:
        raise ValueError(f"required W/L {required_ratio} is not positive")
    best = None
    for horizontal in range(1, lines_max + 1):
        for vertical in range(1, lines_max + 1):
            ratio = ratio_of(horizontal, vertical)
            if ratio < required_ratio:
                continue
            area = area_of(horizontal, vertical)
            if best is None or area < best.area_um2:
                best = WaffleSize(horizontal, vertical, ratio, area)
    if best is None:
        raise ValueError(f"no array of up to {lines_max} x {lines_max} lines reaches "
                         f"W/L {required_ratio:.4g}")
    return best


# Magic Tcl

class WaffleScript(MagicScript):
    """Magic Tcl that also paints 45-degree polygons."""

    def polygon(self, layer, points):
        """Paint one polygon, vertices in nanometres."""
        if len(points) < 3:
            raise ValueError(f"a {layer} polygon needs three vertices in {self.cell}")
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            if x0 != x1 and y0 != y1 and abs(x1 - x0) != abs(y1 - y0):
                raise ValueError(f"{layer} edge {x0} {y0} {x1} {y1} in {self.cell} "
                                 "is neither Manhattan nor 45 degrees")
        coordinates = " ".join(f"{um(x)} {um(y)}" for x, y in points)
        self.lines.append(f"polygon {layer} {coordinates}")

    def erase(self, layer, x0, y0, x1, y1):
        """Erase one layer from a box, corners in nanometres."""
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} cut {x0} {y0} {x1} {y1} in {self.cell}")
        self.lines.append(f"box values {um(x0)} {um(y0)} {um(x1)} {um(y1)}")
        self.lines.append(f"erase {layer}")


def waffle_tcl(rules, cell, plan, gds_path, cuts=(), generator=GENERATOR):
    """Return the Magic Tcl that draws one waffle switch.

    cuts are boxes of diffusion to cut away before the gate lines are drawn.
    """
    magic = WaffleScript(cell, generator)
    nfet = plan.device == "nfet"
    diffusion, contact = ("mvndiff", "mvndc") if nfet else ("mvpdiff", "mvpdc")
    tap, tap_contact = ("mvpsd", "mvpsc") if nfet else ("mvnsd", "mvnsc")
    width, height = plan.diffusion_width, plan.diffusion_height
    licon = rules.nm("licon_width")
    half = licon // 2
    li_end = rules.nm("li_over_licon_end")
    met1_over = rules.nm("met1_over_mcon")
    met1_end = rules.nm("met1_over_mcon_end")
    frame = plan.frame

    # Well of the pfet
    if not nfet:
        well = rules.nm("nwell_over_pdiffusion")
        magic.paint("nwell", -well, plan.tap_bottom - rules.nm("nwell_over_ntap"),
                    width + well, height + well)

    # Diffusion
    magic.paint(diffusion, 0, 0, width, height)
    for box in cuts:
        magic.erase(diffusion, *box)

    # Gate lines and frame
    for index in range(plan.vertical_lines):
        left = plan.vertical_line_left(index)
        magic.paint("poly", left, frame[1], left + plan.length, frame[3])
    for index in range(plan.horizontal_lines):
        bottom = plan.horizontal_line_bottom(index)
        magic.paint("poly", frame[0], bottom, frame[2], bottom + plan.length)
    inside = FRAME_GAP_NM
    magic.paint("poly", frame[0], frame[1], frame[2], -inside)
    magic.paint("poly", frame[0], height + inside, frame[2], frame[3])
    magic.paint("poly", frame[0], -inside, -inside, height + inside)
    magic.paint("poly", width + inside, -inside, frame[2], height + inside)

    # Gate tab, contact, li and metal1
    gate = plan.gate_size
    magic.paint("poly", plan.gate_left, plan.gate_bottom, plan.gate_left + gate, frame[1])
    pc_left = plan.gate_left + rules.nm("poly_over_licon_end")
    pc_bottom = plan.gate_bottom + rules.nm("poly_over_licon_end")
    magic.paint("pc", pc_left, pc_bottom, pc_left + licon, pc_bottom + licon)
    magic.paint("li", pc_left - li_end, pc_bottom - li_end, pc_left + licon + li_end,
                pc_bottom + licon + li_end)
    magic.paint("mcon", pc_left, pc_bottom, pc_left + licon, pc_bottom + licon)
    gate_metal = (pc_left - met1_end, pc_bottom - met1_end, pc_left + licon + met1_end,
                  pc_bottom + licon + met1_end)
    magic.paint("metal1", *gate_metal)
    magic.label("G", "metal1", *gate_metal)

    # Contact, li, mcon and metal1 pad in every opening
    for column in plan.columns:
        x = plan.column_centre(column)
        for row in plan.rows:
            y = plan.row_centre(row)
            magic.paint(contact, x - half, y - half, x + half, y + half)
            magic.paint("li", x - half - li_end, y - half - li_end, x + half + li_end,
                        y + half + li_end)
            magic.paint("mcon", x - half, y - half, x + half, y + half)
            magic.paint("metal1", x - plan.pad_half_x, y - plan.pad_half_y,
                        x + plan.pad_half_x, y + plan.pad_half_y)

    # Source and drain wiring
    if plan.style == "asymmetric_waffle":
        _orthogonal_metal(magic, plan)
    else:
        _diagonal_metal(magic, plan)
    magic.label("S", "metal1", *plan.source_bus)
    magic.label("D", "metal1", *plan.drain_bus)

    # Body tap
    end = rules.nm("diffusion_over_licon_end")
    tap_end = rules.nm("tap_over_licon_end")
    tap_right = width
    magic.paint(tap, plan.tap_left, plan.tap_bottom, tap_right, plan.tap_top)
    contact_box = (plan.tap_left + tap_end, plan.tap_bottom + end, tap_right - tap_end,
                   plan.tap_top - end)
    magic.paint(tap_contact, *contact_box)
    magic.paint("li", contact_box[0] - li_end, contact_box[1], contact_box[2] + li_end,
                contact_box[3])
    magic.paint("mcon", *contact_box)
    body_metal = (contact_box[0] - met1_end, contact_box[1] - met1_over,
                  contact_box[2] + met1_end, contact_box[3] + met1_over)
    magic.paint("metal1", *body_metal)
    magic.label("B", "metal1", *body_metal)

    return magic.finish(gds_path)


def _orthogonal_metal(magic, plan):
    """Comb lines over the horizontal gate lines, sources left, drains right."""
    source_bus, drain_bus = plan.source_bus, plan.drain_bus
    magic.paint("metal1", *source_bus)
    magic.paint("metal1", *drain_bus)

    # Lines of alternating type
    half = plan.line_width // 2
    for index in range(plan.horizontal_lines + 2):
        centre = plan.metal_line_centre(index)
        if plan.metal_line_terminal(index) == "S":
            magic.paint("metal1", source_bus[2], centre - half, plan.pad_right, centre + half)
        else:
            magic.paint("metal1", plan.pad_left, centre - half, drain_bus[0], centre + half)

    # Stub each pad to the line of its type just below or above
    # Line k runs below opening row k, so a row whose lower line is a source
    # line sends its sources down and drains up, and the next row the other
    # way round; every line then takes pads of its own type from both sides.
    for row in plan.rows:
        y = plan.row_centre(row)
        for column in plan.columns:
            x = plan.column_centre(column)
            terminal = plan.terminal(column, row)
            if plan.metal_line_terminal(row) == terminal:
                stub = (plan.metal_line_centre(row) + half, y - plan.pad_half_y)
            else:
                stub = (y + plan.pad_half_y, plan.metal_line_centre(row + 1) - half)
            magic.paint("metal1", x - plan.pad_half_x, stub[0], x + plan.pad_half_x, stub[1])


def diagonals(plan):
    """Every diagonal of same-type openings, as (terminal, first, last) openings.

    A diagonal runs up and to the right, so its first opening lies on the
    left or bottom edge and its last on the right or top edge.
    """
    runs = []
    for offset in range(-plan.horizontal_lines, plan.vertical_lines + 1):
        first = max(0, offset)
        last = min(plan.vertical_lines, plan.horizontal_lines + offset)
        runs.append((plan.terminal(first, first - offset), (first, first - offset),
                     (last, last - offset)))
    return runs


def _diagonal_metal(magic, plan):
    """45-degree lines, sources to buses left and below, drains right and above."""
    gap = plan.metal_gap
    pad = plan.pad_half_x
    source_bus, drain_bus = plan.source_bus, plan.drain_bus
    bottom_bus = (source_bus[0], source_bus[1], plan.pad_right, plan.pad_bottom - gap)
    top_bus = (plan.pad_left, plan.pad_top + gap, drain_bus[2], drain_bus[3])
    for box in (source_bus, bottom_bus, drain_bus, top_bus):
        magic.paint("metal1", *box)

    for terminal, first, last in diagonals(plan):
        x0, y0 = plan.column_centre(first[0]), plan.row_centre(first[1])
        x1, y1 = plan.column_centre(last[0]), plan.row_centre(last[1])

        # Diagonal band between the pad centres
        # Its ends are vertical edges through the end pads' centres, so they
        # stay inside the pads and leave no acute corner.
        if last != first:
            magic.polygon("metal1", [(x0, y0 - pad), (x1, y1 - pad), (x1, y1 + pad),
                                     (x0, y0 + pad)])

        # Stub the end on the bus side to its bus
        # One stub a diagonal, even from a corner pad, keeps the metal free of
        # loops and so of small holes (met1.7).
        if terminal == "S":
            if first[0] == 0:
                magic.paint("metal1", source_bus[2], y0 - pad, x0 - pad, y0 + pad)
            else:
                magic.paint("metal1", x0 - pad, bottom_bus[3], x0 + pad, y0 - pad)
        elif last[0] == plan.vertical_lines:
            magic.paint("metal1", x1 + pad, y1 - pad, drain_bus[0], y1 + pad)
        else:
            magic.paint("metal1", x1 - pad, y1 + pad, x1 + pad, top_bus[1])
