"""Cut waffle switch layout"""

from dataclasses import dataclass

from kiesa.layout.waffle import ExtractedSize, WafflePlan, plan_waffle, waffle_tcl

GENERATOR = "kiesa build switches (kiesa/layout/cut_waffle.py)"
STYLE = "cut_waffle"

# Reach of a tap contact, LU.2 and LU.3. Magic's full rules grow every tap
# contact by 14.915 um in steps and flag the diffusion left outside; the
# message says 15 um.
TAP_REACH_NM = 14915


@dataclass(frozen=True)
class CutWafflePlan:
    """A waffle with wide openings whose diffusion is cut away around every crossing.

    grid is the waffle as drawn before the cuts. Each cut is a square that
    reaches cut beyond the crossing on every side, so every gate is a
    straight arm that ends at a cut or at the diffusion edge.
    """
    grid: WafflePlan
    cut: int
    tap_contact: tuple

    @property
    def tap_reach(self):
        """Distance from the body tap contact to the farthest diffusion corner.

        Magic grows the contact in squares, so the distance is the larger of
        the two axis distances.
        """
        x0, y0, x1, y1 = self.tap_contact
        corners = ((0, 0), (self.grid.diffusion_width, 0), (0, self.grid.diffusion_height),
                   (self.grid.diffusion_width, self.grid.diffusion_height))
        return max(max(x0 - x, x - x1, 0, y0 - y, y - y1) for x, y in corners)

    @property
    def within_tap_reach(self):
        return self.tap_reach <= TAP_REACH_NM

    @property
    def device(self):
        return self.grid.device

    @property
    def horizontal_lines(self):
        return self.grid.horizontal_lines

    @property
    def vertical_lines(self):
        return self.grid.vertical_lines

    @property
    def length(self):
        return self.grid.length

    @property
    def arm_width(self):
        """Width of every arm, inner and end arms alike."""
        return self.grid.space_x - 2 * self.cut

    @property
    def arm_count(self):
        """Arms of the array, one device each.

        A line crossed by n others holds n - 1 inner arms and two end arms.
        """
        horizontal, vertical = self.horizontal_lines, self.vertical_lines
        return horizontal * (vertical + 1) + vertical * (horizontal + 1)

    @property
    def w_over_l(self):
        return self.arm_count * self.arm_width / self.length

    @property
    def crossings(self):
        return self.horizontal_lines * self.vertical_lines

    @property
    def cuts(self):
        """Diffusion cut away at each crossing, (x0, y0, x1, y1)."""
        boxes = []
        for row in range(self.horizontal_lines):
            bottom = self.grid.horizontal_line_bottom(row)
            for column in range(self.vertical_lines):
                left = self.grid.vertical_line_left(column)
                boxes.append((left - self.cut, bottom - self.cut, left + self.length + self.cut,
                              bottom + self.length + self.cut))
        return boxes

    @property
    def area_um2(self):
        return self.grid.area_um2


def plan_cut_waffle(rules, device, horizontal_lines, vertical_lines):
    """Place a cut waffle switch from the rule file.

    The cut is poly.4, the field poly to diffusion spacing, so the poly left
    on the field at each crossing keeps that spacing from the diffusion
    around it. The opening is the rule file's cut_waffle_d5, and the edge
    margin is one arm and one cut, so that the end arms are as wide as the
    inner ones.
    """
    cut = rules.nm("poly_to_diffusion")
    opening = rules.nm("cut_waffle_d5")
    arm = opening - 2 * cut

    # Check the arm against the device and the diffusion
    if arm < rules.nm("width_min"):
        raise ValueError(f"an opening of {opening} nm leaves arms of {arm} nm, below the "
                         f"{rules.nm('width_min')} nm smallest width with a model "
                         f"({rules.rules['width_min'].kit_rule})")
    if arm < rules.nm("mv_diffusion_width"):
        raise ValueError(f"arms of {arm} nm are below the thick-oxide diffusion width "
                         f"({rules.rules['mv_diffusion_width'].kit_rule})")

    grid = plan_waffle(rules, device, "waffle", horizontal_lines, vertical_lines,
                       opening_nm=opening, margin_nm=arm + cut)

    # Tap contact as waffle_tcl draws it
    end = rules.nm("diffusion_over_licon_end")
    tap_end = rules.nm("tap_over_licon_end")
    tap_contact = (grid.tap_left + tap_end, grid.tap_bottom + end,
                   grid.diffusion_width - tap_end, grid.tap_top - end)
    return CutWafflePlan(grid, cut, tap_contact)


def extracted_size(plan):
    """Predict Magic's devices, one a straight arm of the arm width and the line length."""
    return ExtractedSize(plan.arm_width, plan.length, plan.arm_count)


def cut_waffle_tcl(rules, cell, plan, gds_path):
    """Return the Magic Tcl that draws one cut waffle switch."""
    if not plan.within_tap_reach:
        raise ValueError(f"{cell} reaches {plan.tap_reach} nm from its tap contact, beyond "
                         f"the {TAP_REACH_NM} nm of LU.2 and LU.3")
    return waffle_tcl(rules, cell, plan.grid, gds_path, cuts=plan.cuts, generator=GENERATOR)


# Array size

@dataclass(frozen=True)
class CutWaffleSize:
    horizontal_lines: int
    vertical_lines: int
    ron_ohm: float
    area_um2: float


def size_cut_waffle(ron_of, goal_ohm, area_of, lines_max, fits=None):
    """Smallest-area array whose predicted Ron meets the goal.

    ron_of(horizontal, vertical) gives the largest predicted Ron over the
    corners, contacts included, and area_of(horizontal, vertical) the drawn
    area. fits(horizontal, vertical), where given, is false for an array
    that breaks a layout rule, such as the tap reach. Every array of 1 to
    lines_max lines each way is tried; of equal areas the first found, with
    the fewest horizontal lines, is kept.
    """
    if isinstance(lines_max, bool) or not isinstance(lines_max, int) or lines_max < 1:
        raise ValueError(f"lines_max {lines_max!r} is not a positive line count")
    if not goal_ohm > 0:
        raise ValueError(f"goal {goal_ohm} ohm is not positive")
    best = None
    for horizontal in range(1, lines_max + 1):
        for vertical in range(1, lines_max + 1):
            if fits is not None and not fits(horizontal, vertical):
                continue
            ron = ron_of(horizontal, vertical)
            if ron > goal_ohm:
                continue
            area = area_of(horizontal, vertical)
            if best is None or area < best.area_um2:
                best = CutWaffleSize(horizontal, vertical, ron, area)
    if best is None:
        raise ValueError(f"no array of up to {lines_max} x {lines_max} lines reaches "
                         f"{goal_ohm:.4g} ohm")
    return best
