"""Group drivers of the capacitor array"""

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from kiesa.comparator import read_devices as read_block
from kiesa.contacts import magic_resistances
from kiesa.fit import read_fit
from kiesa.kit import KitError
from kiesa.netlist import ENVIRONMENT
from kiesa.ron import finger_kprime, on_resistance
from kiesa.sampling import (C_SIDE, CAPACITOR_CORNERS, SLOW_CORNER, circuit_values, mim_corner,
                            read_capacitor, terminal_resistance)
from kiesa.sampling import CONNECTIONS as SAMPLING_CONNECTIONS
from kiesa.sampling import SECTION as SAMPLING
from kiesa.sizing import DesignError, capacitance_from_side, design_number, read_design

GENERATOR = "kiesa build drivers (kiesa/drivers.py)"
SECTION = "drivers"

# Ports in the order of the .subckt line
PORTS = ("VDD", "VSS", "IN", "OUT")

# Groups of each side, 2^group units each
GROUPS = 9

# Smallest device, grid and length of the kit's thick-oxide devices, in um
WIDTH_MIN_UM = 0.42
GRID_UM = 0.005
LENGTH_UM = 0.5

# Widest single unit that the row generator draws
WIDTH_MAX_UM = 20.0


@dataclass(frozen=True)
class Driver:
    """One group's inverter, widths in um, and the figures that sized it."""
    group: int
    pfet_w: float
    nfet_w: float
    load_fF: float
    step_ns: float
    hold_ns: float

    @property
    def cell(self):
        return f"sar10_driver{self.group}"


@dataclass(frozen=True)
class Side:
    """Capacitances of one side at a corner, in F: the unit, the top plate's own
    capacitance to ground (parasitic, switch, comparator and the dummy unit) and
    each group's bottom-plate wiring."""
    unit: float
    top: float
    wiring: tuple

    def group(self, group):
        return 2 ** group * self.unit

    @property
    def total(self):
        return (2 ** GROUPS - 1) * self.unit + self.top


def read_side(design, corner=SLOW_CORNER):
    """The side's capacitances at the corner's capacitor corner."""
    density, growth = mim_corner(CAPACITOR_CORNERS[corner])
    unit = capacitance_from_side(design_number(design, "unit_capacitor", "route_side_um"),
                                 density, growth) * 1e-15
    block = read_block(design, SAMPLING, SAMPLING_CONNECTIONS)
    side = circuit_values(block, read_capacitor(design), design, corner)[C_SIDE]
    wiring = design.get(SECTION, {}).get("bottom_wiring_fF")
    if not isinstance(wiring, list) or len(wiring) != GROUPS or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value >= 0 for value in wiring):
        raise DesignError(f"{SECTION}.bottom_wiring_fF must give {GROUPS} numbers of fF, "
                          "group 0 first")
    top = side - (2 ** GROUPS - 1) * unit
    if top <= 0:
        raise DesignError(f"the side's {side * 1e15:.1f} fF is less than its units")
    return Side(unit, top, tuple(value * 1e-15 for value in wiring))


def group_load(group, design, corner=SLOW_CORNER):
    """Bottom-plate load of one group in F: the group in series with the rest of its side.

    The group's units at the corner's capacitor corner see the other units,
    the switch and the comparator of the side through the floating top
    plate, and the wiring of the bottom plate adds to ground.
    """
    side = read_side(design, corner)
    own = side.group(group)
    return own * (side.total - own) / side.total + side.wiring[group]


def step_time_constant(group, up_conductance, holds, side):
    """Slowest time constant in s of the top plate after a step of one group.

    The current that raises the group's bottom plate returns through the
    top plate's own capacitance to ground and through every other group's
    units and the pull-down that holds it at VSS. The network has a node for
    each bottom plate and one for the top plate. holds gives each group's
    pull-down conductance; the stepping group's own is not used.
    """
    nodes = GROUPS + 1
    capacitance = numpy.zeros((nodes, nodes))
    conductance = numpy.zeros((nodes, nodes))
    capacitance[GROUPS, GROUPS] = side.total
    for other in range(GROUPS):
        own = side.group(other)
        capacitance[other, other] = own + side.wiring[other]
        capacitance[other, GROUPS] = capacitance[GROUPS, other] = -own
        conductance[other, other] = up_conductance if other == group else holds[other]
    rates = numpy.linalg.eigvals(numpy.linalg.solve(capacitance, conductance)).real
    rates = rates[rates > 0]
    if len(rates) < GROUPS:
        raise DesignError(f"group {group} leaves a bottom plate with no path to settle")
    return 1 / rates.min()


@functools.cache
def high_resistances(device):
    """Contact and sheet resistances of a device at the high resistance corner."""
    return magic_resistances(device, "high")


def device_ron(device_fit, device, width_um, vdd, corner=SLOW_CORNER):
    """Ron of one finger of a driver device at VGS = VDD, contacts counted."""
    values = device_fit[f"{device}_g5v0d10v5"][corner]
    channel = on_resistance(finger_kprime(values, min(max(width_um, values["widths"][0]),
                                                      values["widths"][-1])),
                            values["vt"], vdd, width_um / LENGTH_UM)
    return channel + 2 * terminal_resistance(width_um, high_resistances(device))


def device_conductance(device_fit, device, width_um, vdd):
    return 1 / device_ron(device_fit, device, width_um, vdd)


def smallest_width(device_fit, device, meets, vdd):
    """Smallest width on the grid for which meets(conductance) holds, by bisection.

    meets must hold from some width on and at every wider one.
    """
    low = round(WIDTH_MIN_UM / GRID_UM)
    high = round(WIDTH_MAX_UM / GRID_UM)
    if not meets(device_conductance(device_fit, device, high * GRID_UM, vdd)):
        raise DesignError(f"no {device} up to {WIDTH_MAX_UM} um meets its time constant")
    if meets(device_conductance(device_fit, device, low * GRID_UM, vdd)):
        return round(low * GRID_UM, 3)
    while high - low > 1:
        middle = (low + high) // 2
        if meets(device_conductance(device_fit, device, middle * GRID_UM, vdd)):
            high = middle
        else:
            low = middle
    return round(high * GRID_UM, 3)


def size_for_hold(design, device_fit, hold_max, side=None):
    """Drivers whose pull-downs each hold their group within hold_max, in s.

    Each pull-up is then the narrowest whose group's step settles the top
    plate within the array's time constant, counting the return path
    through the other groups' pull-downs.
    """
    vdd = design_number(design, "converter", "vdd_min_v")
    step_max = step_target(design) * 1e-9
    side = side or read_side(design)
    loads = [group_load(group, design) for group in range(GROUPS)]
    pulldowns = [smallest_width(device_fit, "nfet",
                                lambda conductance, load=load: load / conductance <= hold_max,
                                vdd) for load in loads]
    holds = [device_conductance(device_fit, "nfet", width, vdd) for width in pulldowns]
    drivers = []
    for group in range(GROUPS):
        pullup = smallest_width(
            device_fit, "pfet",
            lambda conductance: step_time_constant(group, conductance, holds, side) <= step_max,
            vdd)
        up = device_conductance(device_fit, "pfet", pullup, vdd)
        drivers.append(Driver(group, pullup, pulldowns[group], loads[group] * 1e15,
                              step_time_constant(group, up, holds, side) * 1e9,
                              loads[group] / holds[group] * 1e9))
    return drivers


def step_target(design):
    """Sizing target of a step in ns, refused past the plan's array time constant."""
    bound = design_number(design, "settling", "array_time_constant_max_ns")
    target = design_number(design, SECTION, "step_time_constant_ns")
    if not 0 < target <= bound:
        raise DesignError(f"{SECTION}.step_time_constant_ns is {target:g} ns, outside 0 to the "
                          f"{bound:g} ns of settling.array_time_constant_max_ns")
    return target


def total_width(drivers):
    return sum(driver.pfet_w + driver.nfet_w for driver in drivers)


def size_drivers(design, device_fit):
    """Size the inverter of every group at ss, 2.5 V, 125 C.

    The pull-up raises its group, and the pull-down resets it in cycles 14
    to 16 and holds it at VSS while another group's step moves the top
    plate. A faster hold lets every pull-up be narrower, so Optuna searches
    the pull-downs' common hold time constant, up to the tighter of the
    array's and the reset's bounds, for the least total width.
    """
    import optuna

    step_max = step_target(design) * 1e-9
    reset_max = design_number(design, SECTION, "reset_time_constant_max_ns") * 1e-9
    hold_min = design_number(design, SECTION, "hold_time_constant_min_ns") * 1e-9
    trials = int(design_number(design, SECTION, "trials"))
    seed = int(design_number(design, SECTION, "seed"))
    side = read_side(design)

    def objective(trial):
        hold = trial.suggest_float("hold_ns", hold_min * 1e9, min(step_max, reset_max) * 1e9)
        try:
            return total_width(size_for_hold(design, device_fit, hold * 1e-9, side))
        except DesignError:
            return float("inf")

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
    study.optimize(objective, n_trials=trials)
    if not math.isfinite(study.best_value):
        raise DesignError(f"no hold time constant in {trials} trials lets every group settle")
    hold = study.best_params["hold_ns"] * 1e-9
    return size_for_hold(design, device_fit, hold, side)


def driver_schematic(driver, generator=GENERATOR):
    """Return the SPICE schematic of one group's inverter."""
    template = ENVIRONMENT.get_template("driver.spice.j2")
    return template.render(generator=generator, cell=driver.cell, ports=" ".join(PORTS),
                           group=driver.group, units=2 ** driver.group,
                           pfet_w=f"{driver.pfet_w:g}", nfet_w=f"{driver.nfet_w:g}",
                           length=f"{LENGTH_UM:g}")


def print_drivers(drivers, design):
    """Print each group's load, widths and time constants beside their bounds."""
    bound = design_number(design, "settling", "array_time_constant_max_ns")
    step_max = step_target(design)
    reset_max = design_number(design, SECTION, "reset_time_constant_max_ns")
    hold_min = design_number(design, SECTION, "hold_time_constant_min_ns")
    hold = max(driver.hold_ns for driver in drivers)
    print(f"group drivers at ss 2.5 V 125 C, total width {total_width(drivers):.3f} um, "
          f"steps sized to {step_max:g} ns against the {bound:g} ns bound")
    print(f"  longest hold {hold:.3f} ns, searched from {hold_min:g} ns to "
          f"{min(step_max, reset_max):g} ns")
    print(f"  {'group':>5} {'load fF':>8} {'pfet W':>7} {'step ns':>8} {'target':>6} "
          f"{'nfet W':>7} {'hold ns':>8}")
    for driver in drivers:
        print(f"  {driver.group:>5} {driver.load_fF:>8.1f} {driver.pfet_w:>7.3f} "
              f"{driver.step_ns:>8.3f} {step_max:>6g} {driver.nfet_w:>7.3f} "
              f"{driver.hold_ns:>8.3f}")


def build_drivers(root=".", design_path="design/sar10.toml", fit_path="data/device_fit.toml",
                  layout=True):
    """Size the drivers and write their schematics and Magic Tcl."""
    root = Path(root)
    design = read_design(root / design_path)
    drivers = size_drivers(design, read_fit(root / fit_path))
    print_drivers(drivers, design)
    for driver in drivers:
        (root / "cells" / f"{driver.cell}.spice").write_text(driver_schematic(driver))
        if layout:
            from kiesa.layout.driver import driver_tcl
            (root / "layout" / f"{driver.cell}.tcl").write_text(
                driver_tcl(driver, f"build/gds/{driver.cell}.gds"))
        print(f"wrote cells/{driver.cell}.spice and layout/{driver.cell}.tcl", flush=True)
    return drivers


def main(argv) -> int:
    """Run `kiesa build drivers`."""
    parser = argparse.ArgumentParser(prog="kiesa build drivers",
                                     description="Size the group drivers and write their views.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--design", default="design/sar10.toml")
    args = parser.parse_args(argv)
    try:
        build_drivers(args.root, args.design)
    except (ValueError, KitError, OSError) as error:
        print(f"kiesa build drivers: {error}", file=sys.stderr)
        return 1
    return 0
