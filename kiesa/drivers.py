"""Group drivers of the capacitor array"""

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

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
    rise_ns: float
    fall_ns: float

    @property
    def cell(self):
        return f"sar10_driver{self.group}"


def group_load(group, design, corner=SLOW_CORNER):
    """Bottom-plate load of one group in F: the group in series with the rest of its side.

    The group's units at the corner's capacitor corner see the other units,
    the switch and the comparator of the side through the floating top
    plate, and the wiring of the bottom plate adds to ground.
    """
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
    own = 2 ** group * unit
    return own * (side - own) / side + wiring[group] * 1e-15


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


def smallest_width(device_fit, device, load, tau_max, vdd):
    """Smallest width on the grid whose Ron times the load meets the time constant."""
    steps = round(WIDTH_MIN_UM / GRID_UM)
    while steps * GRID_UM <= WIDTH_MAX_UM + 1e-9:
        width = round(steps * GRID_UM, 3)
        if device_ron(device_fit, device, width, vdd) * load <= tau_max:
            return width
        steps += 1
    raise DesignError(f"no {device} up to {WIDTH_MAX_UM} um drives {load * 1e15:.1f} fF "
                      f"within {tau_max * 1e9:g} ns")


def size_drivers(design, device_fit):
    """Size the inverter of every group at ss, 2.5 V, 125 C."""
    vdd = design_number(design, "converter", "vdd_min_v")
    rise_max = design_number(design, "settling", "array_time_constant_max_ns") * 1e-9
    fall_max = design_number(design, SECTION, "reset_time_constant_max_ns") * 1e-9
    drivers = []
    for group in range(GROUPS):
        load = group_load(group, design)
        pfet = smallest_width(device_fit, "pfet", load, rise_max, vdd)
        nfet = smallest_width(device_fit, "nfet", load, fall_max, vdd)
        drivers.append(Driver(group, pfet, nfet, load * 1e15,
                              device_ron(device_fit, "pfet", pfet, vdd) * load * 1e9,
                              device_ron(device_fit, "nfet", nfet, vdd) * load * 1e9))
    return drivers


def driver_schematic(driver, generator=GENERATOR):
    """Return the SPICE schematic of one group's inverter."""
    template = ENVIRONMENT.get_template("driver.spice.j2")
    return template.render(generator=generator, cell=driver.cell, ports=" ".join(PORTS),
                           group=driver.group, units=2 ** driver.group,
                           pfet_w=f"{driver.pfet_w:g}", nfet_w=f"{driver.nfet_w:g}",
                           length=f"{LENGTH_UM:g}")


def print_drivers(drivers, design):
    """Print each group's load, widths and time constants beside their bounds."""
    rise_max = design_number(design, "settling", "array_time_constant_max_ns")
    fall_max = design_number(design, SECTION, "reset_time_constant_max_ns")
    print(f"group drivers at ss 2.5 V 125 C, rise at most {rise_max:g} ns, reset at most "
          f"{fall_max:g} ns:")
    print(f"  {'group':>5} {'load fF':>8} {'pfet W':>7} {'rise ns':>8} {'nfet W':>7} "
          f"{'reset ns':>8}")
    for driver in drivers:
        print(f"  {driver.group:>5} {driver.load_fF:>8.1f} {driver.pfet_w:>7.3f} "
              f"{driver.rise_ns:>8.3f} {driver.nfet_w:>7.3f} {driver.fall_ns:>8.3f}")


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
