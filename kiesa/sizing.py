"""Unit capacitor sizing"""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import sympy as sp
from scipy.constants import Boltzmann, zero_Celsius

from kiesa.kit import KitError, magic_tech
from kiesa.mim import read_mim_fit

# Symbols. kT/C is solved in SI units; the area relation takes um and fF.
C_UNIT = sp.Symbol("C_u", positive=True)
SIDE = sp.Symbol("s_um", real=True)
BITS = sp.Symbol("N", positive=True)
BOLTZMANN = sp.Symbol("k", positive=True)
TEMPERATURE = sp.Symbol("T", positive=True)
VDD = sp.Symbol("V_DD", positive=True)
KTC_BUDGET = sp.Symbol("b_kTC", positive=True)
PELGROM = sp.Symbol("A_um", positive=True)
GROWTH = sp.Symbol("dw_um", positive=True)
DENSITY = sp.Symbol("rho", positive=True)
DNL_LIMIT = sp.Symbol("DNL_max", positive=True)
SIGMA_MULTIPLE = sp.Symbol("m", positive=True)
WIDTH_MIN = sp.Symbol("w_min_um", positive=True)
ROUTE = sp.Symbol("C_route", positive=True)
ROUTE_FRACTION = sp.Symbol("f_route", positive=True)

# Units a side, and the LSB of a differential range of 2 VDD over 2^N codes
UNITS = 2 ** (BITS - 1)
LSB = VDD / UNITS

# A square unit of drawn side s has the capacitance rho (s + dw)^2
CAPACITANCE = sp.Eq(C_UNIT, DENSITY * (SIDE + GROWTH) ** 2)

# kT/C: each side samples kT/(512 Cu) on its top plates, and the two sides add.
# The top-plate parasitic is left out, which can only lower the noise.
KTC = sp.Eq(sp.sqrt(2 * BOLTZMANN * TEMPERATURE / (UNITS * C_UNIT)), KTC_BUDGET * LSB)

# Matching: at the major carry the MSB group of one side replaces the 255 units
# below it, so the code width carries the mismatch of 511 units and
# sigma(DNL) = sqrt(511) sigma(C)/C in LSB
MATCHING = sp.Eq(SIGMA_MULTIPLE * sp.sqrt(UNITS - 1) * PELGROM / (SIDE + GROWTH), DNL_LIMIT)

# Smallest drawable MiM
DRAWABLE = sp.Eq(SIDE, WIDTH_MIN)

# Routing capacitance of a unit as a share of the unit
ROUTING = sp.Eq(ROUTE / C_UNIT, ROUTE_FRACTION)

# Kit rule of the smallest MiM width
CAPM_WIDTH_RULE = "capm.1"

# Grid of the kit, to which the array rounds the unit's side up
GRID_UM = 0.005


class DesignError(ValueError):
    """A design file is missing, garbled or lacks a value."""


@dataclass(frozen=True)
class Bound:
    name: str
    about: str
    capacitance_ff: float
    side_um: float
    equation: str


@dataclass(frozen=True)
class UnitCapacitor:
    bounds: tuple[Bound, ...]
    winner: Bound

    @property
    def capacitance_ff(self):
        return self.winner.capacitance_ff

    @property
    def side_um(self):
        return self.winner.side_um


def read_design(path):
    """Read a design file as a dict, raising DesignError if missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no design file at {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path} is not valid TOML: {error}")


def design_number(design, section, key, positive=True):
    """Return a finite number of a design section, positive unless told otherwise."""
    table = design.get(section)
    if not isinstance(table, dict):
        raise DesignError(f"design has no [{section}] table")
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"design value {section}.{key} is missing or not a number")
    if not math.isfinite(value) or (positive and value <= 0):
        raise DesignError(f"design value {section}.{key} is {value}, not a positive number")
    return float(value)


def design_text(design, section, key):
    """Return a non-empty string of a design section."""
    table = design.get(section)
    value = table.get(key) if isinstance(table, dict) else None
    if not isinstance(value, str) or not value.strip():
        raise DesignError(f"design value {section}.{key} is missing or not a string")
    return value


def fit_number(mim_fit, key):
    """Return a positive number of a MiM fit dict."""
    value = mim_fit.get(key) if isinstance(mim_fit, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"MiM fit value {key} is missing or not a positive number")
    return float(value)


def tech_section(tech_text, name):
    """Return the lines of one section of a Magic technology file."""
    match = re.search(rf"^{name}\b(.*?)^end\b", tech_text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"Magic technology file has no {name} section")
    joined = re.sub(r"\\\n", " ", match.group(1))
    return [line.strip() for line in joined.splitlines()
            if line.strip() and not line.strip().startswith("#")]


def drc_width_um(tech_text, kit_rule):
    """Return the width rule that a Magic DRC statement names, in um.

    DRC distances are in internal units divided by the drc section's
    scalefactor, and an internal unit is the cifoutput scalefactor in nm.
    """
    # Internal unit
    internal = None
    for line in tech_section(tech_text, "cifoutput"):
        match = re.fullmatch(r"scalefactor\s+(\d+)\s+nanometers", line)
        if match:
            internal = int(match.group(1))
            break
    if not internal:
        raise KitError("Magic technology file gives no cifoutput scalefactor in nanometers")

    # DRC scale and the rule
    statements = tech_section(tech_text, "drc")
    scale = 1
    for line in statements:
        match = re.fullmatch(r"scalefactor\s+(\d+)", line)
        if match:
            scale = int(match.group(1))
            break
    widths = set()
    for line in statements:
        match = re.match(r"width\s+\S+\s+(\d+)\s+\".*\(" + re.escape(kit_rule) + r"\)", line)
        if match:
            widths.add(int(match.group(1)) * internal / scale / 1000)
    if len(widths) != 1:
        raise KitError(f"Magic technology file gives {len(widths)} widths for {kit_rule}")
    return widths.pop()


def check_route_side(design, drawn_side_um):
    """Make sure the route capacitance was extracted from an array of the drawn unit.

    The routing bound takes the top-plate wiring a unit from the extracted
    array, and the wiring grows with the unit it sizes. The two agree only
    once the array is drawn with the unit that the wiring sizes.
    """
    extracted_at = design_number(design, "unit_capacitor", "route_side_um")
    # Allow for the binary fractions of the two sides
    if abs(extracted_at - drawn_side_um) > GRID_UM / 2 + 1e-9:
        raise DesignError(f"the route capacitance was extracted from a {extracted_at:g} um "
                          f"unit, not the {drawn_side_um:g} um unit it sizes; draw the array "
                          "with that unit, extract it and update route_capacitance_fF and "
                          "route_side_um")
    return extracted_at


def side_from_capacitance(capacitance_ff, density_ff_per_um2, growth_um):
    """Return the drawn side of a square unit; any side meets a bound below dw^2 rho."""
    # Take the root on the positive branch of the square
    values = {C_UNIT: capacitance_ff, DENSITY: density_ff_per_um2, GROWTH: growth_um}
    roots = [float(root.subs(values)) for root in sp.solve(CAPACITANCE, SIDE)]
    return max(0.0, max(roots))


def capacitance_from_side(side_um, density_ff_per_um2, growth_um):
    """Return the capacitance in fF of a square unit of drawn side side_um."""
    return float(CAPACITANCE.rhs.subs({SIDE: side_um, DENSITY: density_ff_per_um2,
                                       GROWTH: growth_um}))


def equation_text(equation):
    """Return an equation as 'left = right'."""
    return f"{sp.sstr(equation.lhs)} = {sp.sstr(equation.rhs)}"


def largest_bound(bounds):
    """Return the bound with the largest capacitance, the first of equal ones."""
    if not bounds:
        raise ValueError("no bound to choose from")
    winner = bounds[0]
    for bound in bounds[1:]:
        if bound.capacitance_ff > winner.capacitance_ff:
            winner = bound
    return winner


def size_unit_capacitor(design: dict, mim_fit: dict) -> UnitCapacitor:
    """Size the unit capacitor as the largest of its four bounds."""
    # Converter and budget values
    bits = design_number(design, "converter", "resolution_bit")
    if bits != int(bits) or bits < 2:
        raise DesignError(f"design value converter.resolution_bit is {bits}, not a whole "
                          "number of at least 2")
    vdd = design_number(design, "converter", "vdd_min_v")
    temperature = design_number(design, "converter", "temperature_c", positive=False) \
        + zero_Celsius
    if temperature <= 0:
        raise DesignError(f"design temperature {temperature - zero_Celsius} C is below "
                          "absolute zero")
    ktc_budget = design_number(design, "noise", "kt_c_lsb_rms")
    dnl_limit = design_number(design, "linearity", "dnl_limit_lsb")
    multiple = design_number(design, "linearity", "dnl_sigma_multiple")
    fraction = design_number(design, "unit_capacitor", "routing_fraction_max")
    kit = design.get("kit")
    if not isinstance(kit, str) or not kit:
        raise DesignError("design names no kit")

    # MiM values
    coefficient = fit_number(mim_fit, "coefficient_um")
    growth = fit_number(mim_fit, "edge_growth_um")
    density = fit_number(mim_fit, "density_fF_per_um2")

    # Kit rules
    tech_text = magic_tech(kit).read_text(errors="replace")
    width_min = drc_width_um(tech_text, CAPM_WIDTH_RULE)
    route = design_number(design, "unit_capacitor", "route_capacitance_fF")
    route_side = design_number(design, "unit_capacitor", "route_side_um")

    # Each bound as a capacitance in fF or a side in um, then in both
    def by_capacitance(name, about, value, equation):
        return Bound(name, about, value, side_from_capacitance(value, density, growth),
                     equation_text(equation))

    def by_side(name, about, side, equation):
        return Bound(name, about, capacitance_from_side(side, density, growth), side,
                     equation_text(equation))

    # kT/C
    expression = sp.solve(KTC, C_UNIT)[0]
    value = float(expression.subs({BITS: bits, BOLTZMANN: Boltzmann, TEMPERATURE: temperature,
                                   VDD: vdd, KTC_BUDGET: ktc_budget})) * 1e15
    celsius = temperature - zero_Celsius
    bounds = [by_capacitance("kT/C", f"{ktc_budget:g} LSB rms at {vdd:g} V and {celsius:g} C",
                             value, KTC)]

    # Matching
    expression = sp.solve(MATCHING, SIDE)[0]
    side = float(expression.subs({SIGMA_MULTIPLE: multiple, BITS: bits, PELGROM: coefficient,
                                  GROWTH: growth, DNL_LIMIT: dnl_limit}))
    bounds.append(by_side("matching", f"{multiple:g} sigma of DNL at the major carry within "
                          f"{dnl_limit:g} LSB", side, MATCHING))

    # Smallest drawable
    side = float(sp.solve(DRAWABLE, SIDE)[0].subs(WIDTH_MIN, width_min))
    bounds.append(by_side("drawable", f"{CAPM_WIDTH_RULE}, smallest MiM width {width_min:g} um",
                          side, DRAWABLE))

    # Routing
    expression = sp.solve(ROUTING, C_UNIT)[0]
    value = float(expression.subs({ROUTE: route, ROUTE_FRACTION: fraction}))
    bounds.append(by_capacitance("routing", f"{route:g} fF of top-plate wiring a unit, "
                                 f"extracted at {route_side:g} um, within {fraction:.0%} of a "
                                 "unit", value, ROUTING))

    return UnitCapacitor(tuple(bounds), largest_bound(bounds))


def main(argv: list[str]) -> int:
    """Run `kiesa size DESIGN`: print each bound of the unit capacitor and the winner."""
    parser = argparse.ArgumentParser(prog="kiesa size",
                                     description="Size the unit capacitor from a design file.")
    parser.add_argument("design", help="design file, such as design/sar10.toml")
    parser.add_argument("--mim-fit", default="data/mim_fit.toml",
                        help="MiM fit written by `kiesa fit mim`")
    parser.add_argument("--device-fit", default="data/device_fit.toml",
                        help="device fit written by `kiesa fit device`, for the comparator")
    parser.add_argument("--mismatch-fit", default="data/mismatch_fit.toml",
                        help="mismatch fit written by `kiesa fit mismatch`, for the comparator")
    parser.add_argument("--body-fit", default="data/body_fit.toml",
                        help="body-effect fit written by `kiesa fit body`, for the sampling switch")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.design} and {args.mim_fit}", flush=True)
        unit = size_unit_capacitor(read_design(args.design), read_mim_fit(args.mim_fit))
    except (ValueError, KitError) as error:
        print(f"kiesa size: {error}", file=sys.stderr)
        return 1

    # Bounds and the winner
    print(f"{'bound':<10} {'C fF':>8} {'side um':>8}  reason")
    for bound in unit.bounds:
        print(f"{bound.name:<10} {bound.capacitance_ff:>8.4f} {bound.side_um:>8.4f}  "
              f"{bound.about}")
    print("equations, with C_u = rho (s_um + dw_um)^2:")
    for bound in unit.bounds:
        print(f"{bound.name:<10} {bound.equation}")
    print(f"unit capacitor: {unit.winner.name} wins, {unit.capacitance_ff:.4f} fF, "
          f"{unit.side_um:.4f} um square")

    # Comparator
    from kiesa.comparator import print_sizing, read_device_fit, size_comparator
    try:
        print(f"reading {args.device_fit} and {args.mismatch_fit}", flush=True)
        result = size_comparator(read_design(args.design), read_device_fit(args.device_fit),
                                 args.mismatch_fit)
    except (ValueError, KitError) as error:
        print(f"kiesa size: {error}", file=sys.stderr)
        return 1
    print_sizing(result)
    missed = [f"comparator {name}" for name in result["missed"]]

    # Sampling switch
    from kiesa.sampling import print_sizing as print_sampling
    from kiesa.sampling import read_fits, size_sampling
    try:
        print(f"reading {args.device_fit} and {args.body_fit}", flush=True)
        sampling = size_sampling(read_design(args.design),
                                 *read_fits(args.device_fit, args.body_fit))
    except (ValueError, KitError) as error:
        print(f"kiesa size: {error}", file=sys.stderr)
        return 1
    print_sampling(sampling)
    missed += [f"sampling switch {name}" for name in sampling["missed"]]
    if missed:
        print(f"kiesa size: the drawn design misses {', '.join(missed)}", file=sys.stderr)
        return 1
    return 0
