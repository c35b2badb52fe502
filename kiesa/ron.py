"""On-resistance model and switch sizing"""

import math
from dataclasses import dataclass

import numpy
import sympy

# Crossing coefficient (W/L)B of the waffle gate, from the Schwarz-Christoffel
# calculation of the reference paper; kiesa/laplace.py recomputes it
RATIO_B = 0.55871

STYLES = ("finger", "waffle", "asymmetric_waffle", "cut_waffle")


@dataclass(frozen=True)
class Cell:
    """Elementary cell of one layout style."""
    style: str
    ratio: float
    area: float


def finger_cell(d1, d5):
    """Finger cell, (W/L) = 2 d5/d1 on 2 (d1 + d5) d5."""
    return Cell("finger", 2 * d5 / d1, 2 * (d1 + d5) * d5)


def waffle_cell(d1, d5, ratio_b=RATIO_B):
    """Waffle cell, (W/L) = 4 d5/d1 + 2 (W/L)B on 2 (d1 + d5)^2."""
    return Cell("waffle", 4 * d5 / d1 + 2 * ratio_b, 2 * (d1 + d5) ** 2)


def asymmetric_waffle_cell(d1, d5, d6, ratio_b=RATIO_B):
    """Asymmetric waffle cell with the extra contact spacing d6."""
    ratio = 2 * (d5 / d1 + (d5 + d6) / d1 + ratio_b)
    return Cell("asymmetric_waffle", ratio, 2 * (d1 + d5) * (d1 + d5 + d6))


def cut_waffle_cell(d1, d5, cut):
    """Cut waffle cell, (W/L) = 4 (d5 - 2 cut)/d1 on 2 (d1 + d5)^2.

    The diffusion is cut away under each crossing and for cut beyond it, so
    each arm is a plain channel d5 - 2 cut wide and the crossing adds nothing
    (kiesa laplace --cut).
    """
    if d5 is None or cut is None:
        raise ValueError("the cut waffle cell needs its opening d5 and its cut")
    if not 0 <= cut < d5 / 2:
        raise ValueError(f"a cut of {cut} um leaves no arm of a {d5} um opening")
    return Cell("cut_waffle", 4 * (d5 - 2 * cut) / d1, 2 * (d1 + d5) ** 2)


def area_increment(cell, reference):
    """Area change for equal on-resistance, (A/(W/L)) / (A_ref/(W/L)_ref) - 1."""
    return (cell.area / cell.ratio) / (reference.area / reference.ratio) - 1


def crossover_aspect_ratio(ratio_b=RATIO_B):
    """Aspect ratio d1/d5 at which the waffle stops saving area."""
    aspect, coefficient = sympy.symbols("aspect coefficient", positive=True)
    increment = -1 + (1 + aspect) / (2 + aspect * coefficient)
    root = sympy.solve(sympy.Eq(increment, 0), aspect)
    if len(root) != 1:
        raise ArithmeticError(f"crossover has {len(root)} roots")
    return float(root[0].subs(coefficient, ratio_b))


def crossover_formula():
    """Return the crossover aspect ratio as a sympy expression of (W/L)B."""
    aspect, coefficient = sympy.symbols("aspect coefficient", positive=True)
    increment = -1 + (1 + aspect) / (2 + aspect * coefficient)
    return sympy.solve(sympy.Eq(increment, 0), aspect)[0], coefficient


def style_cell(style, d1, d5, d6, ratio_b=RATIO_B, cut_d5=None, cut=None):
    """Return the elementary cell of one style.

    The cut waffle has an opening of its own, cut_d5, and its cut.
    """
    if style == "finger":
        return finger_cell(d1, d5)
    if style == "waffle":
        return waffle_cell(d1, d5, ratio_b)
    if style == "asymmetric_waffle":
        return asymmetric_waffle_cell(d1, d5, d6, ratio_b)
    if style == "cut_waffle":
        return cut_waffle_cell(d1, cut_d5, cut)
    raise ValueError(f"unknown style {style!r}, not one of {STYLES}")


def choose_style(d1, d5, d6, ratio_b=RATIO_B, styles=STYLES, cut_d5=None, cut=None):
    """Return the style with the smallest area for a given on-resistance."""
    candidates = [style_cell(style, d1, d5, d6, ratio_b, cut_d5, cut) for style in styles]
    return min(candidates, key=lambda cell: cell.area / cell.ratio).style


# Predicted on-resistance

def on_resistance(kprime, vt, vgs, w_over_l):
    """Linear-region Ron = 1/(k' (W/L) (VGS - Vt))."""
    overdrive = vgs - vt
    if kprime <= 0 or w_over_l <= 0:
        raise ValueError(f"k' {kprime} and W/L {w_over_l} must be positive")
    if overdrive <= 0:
        raise ValueError(f"VGS {vgs} V does not exceed Vt {vt} V, so the switch is off")
    return 1 / (kprime * w_over_l * overdrive)


def finger_kprime(values, finger_width_um=None):
    """k' of one corner, corrected for the finger width where one is given.

    The device fit holds the change of conductance per um against the
    reference finger width; narrow fingers conduct less per um.
    """
    if finger_width_um is None:
        return values["kprime"]
    widths, changes = values["widths"], values["changes"]
    if not widths[0] <= finger_width_um <= widths[-1]:
        raise ValueError(f"finger width {finger_width_um} um lies outside the fitted "
                         f"{widths[0]} to {widths[-1]} um")
    change = numpy.interp(finger_width_um, widths, changes)
    return values["kprime"] * (1 + change / 100)


def worst_corner(fit, corners, finger_width_um=None):
    """Return the corner with the smallest k' (VDD - Vt), where a switch is weakest."""
    if not corners:
        raise ValueError("no corner to choose from")
    strengths = {}
    for corner in corners:
        if corner.name not in fit:
            raise ValueError(f"device fit has no corner {corner.name}")
        values = fit[corner.name]
        strengths[corner.name] = (finger_kprime(values, finger_width_um)
                                  * (corner.vdd - values["vt"]))
    return min(corners, key=lambda corner: strengths[corner.name])


def required_ratio(fit, corner, target_ohm, finger_width_um=None):
    """W/L that gives the target Ron at one corner."""
    values = fit[corner.name]
    kprime = finger_kprime(values, finger_width_um)
    return 1 / (kprime * (corner.vdd - values["vt"]) * target_ohm)


@dataclass(frozen=True)
class FingerSize:
    finger_width_nm: int
    finger_count: int
    area_um2: float

    @property
    def width_um(self):
        return self.finger_count * self.finger_width_nm / 1000


def size_finger(ron_of, goal_ohm, area_of, width_range_nm, step_nm=10, count_max=400):
    """Smallest-area finger width and count whose predicted Ron meets the goal.

    ron_of(finger_width_nm, finger_count) gives the largest predicted Ron over
    the corners, contacts and straps included, and area_of(finger_width_nm,
    finger_count) the drawn area. Every finger width of the range is tried,
    each with the fewest fingers that reach the goal, so the search is
    exhaustive and repeatable.
    """
    low, high = width_range_nm
    if low > high or low <= 0 or step_nm <= 0:
        raise ValueError(f"finger width range {width_range_nm} nm is empty")
    if not goal_ohm > 0:
        raise ValueError(f"goal {goal_ohm} ohm is not positive")
    best = None
    for finger_width in range(low, high + 1, step_nm):
        count = 1
        while ron_of(finger_width, count) > goal_ohm:
            count += 1
            if count > count_max:
                raise ValueError(f"{count_max} fingers of {finger_width} nm do not reach "
                                 f"{goal_ohm:.4g} ohm")
        area = area_of(finger_width, count)
        if best is None or area < best.area_um2:
            best = FingerSize(finger_width, count, area)
    return best


def legal_styles(rules):
    """Return the styles that the kit's rules allow.

    With no bend allowed in a gate, the finger and the cut waffle remain,
    because every gate of the cut waffle is a straight rectangle.
    """
    if rules["gate_bends"] == 0:
        return ("finger", "cut_waffle")
    return STYLES


def style_table(d1, d5, d6, ratio_b=RATIO_B, cut_d5=None, cut=None):
    """Return the cells of every style and the chosen one for a rule set."""
    finger = finger_cell(d1, d5)
    cells = [style_cell(style, d1, d5, d6, ratio_b, cut_d5, cut) for style in STYLES]
    rows = [(cell.style, cell.ratio, cell.area, area_increment(cell, finger)) for cell in cells]
    return rows, choose_style(d1, d5, d6, ratio_b, cut_d5=cut_d5, cut=cut)


def main(argv):
    """Print the style comparison of a rule file."""
    import argparse

    from kiesa.rules import read_rules

    parser = argparse.ArgumentParser(prog="kiesa style", description=main.__doc__)
    parser.add_argument("--rules", default="rules/sky130_g5v0d10v5.toml")
    args = parser.parse_args(argv)
    rules = read_rules(args.rules)
    d1, d5, d6 = rules["d1"], rules["d5"], rules["d6"]
    cut_d5, cut = rules["cut_waffle_d5"], rules["poly_to_diffusion"]

    # Cells and increments
    print(f"d1 {d1} um, d5 {d5} um, d6 {d6} um, aspect ratio d1/d5 {d1 / d5:.4f}")
    print(f"crossover aspect ratio {crossover_aspect_ratio():.5f}")
    print(f"cut waffle: d5 {cut_d5} um ({rules.rules['cut_waffle_d5'].kit_rule}), cut {cut} um "
          f"({rules.rules['poly_to_diffusion'].kit_rule}), arms {cut_d5 - 2 * cut:.3f} um wide")
    rows, chosen = style_table(d1, d5, d6, cut_d5=cut_d5, cut=cut)
    print(f"{'style':18} {'W/L':>8} {'area um2':>9} {'increment':>10}")
    for style, ratio, area, increment in rows:
        print(f"{style:18} {ratio:8.4f} {area:9.4f} {increment * 100:9.2f}%")
    print(f"smallest area for a given Ron: {chosen}")
    legal = legal_styles(rules)
    if chosen not in legal:
        legal_choice = choose_style(d1, d5, d6, styles=legal, cut_d5=cut_d5, cut=cut)
        print(f"the kit allows no bend in a gate ({rules.rules['gate_bends'].kit_rule}), "
              f"so a waffle crossing is illegal and the choice among {', '.join(legal)} "
              f"is {legal_choice}")
    return 0
