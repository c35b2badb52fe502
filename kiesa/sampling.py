"""Bootstrapped sampling switch sar10_sample"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import optuna
import sympy as sp

from kiesa.body import read_body_fit
from kiesa.comparator import (Check, Device, instance_groups, on_grid, read_device_fit,
                              read_devices)
from kiesa.comparator import calculate as calculate_equation
from kiesa.contacts import cut_count, magic_resistances, series
from kiesa.kit import KitError, model_library
from kiesa.netlist import ENVIRONMENT
from kiesa.sizing import (DesignError, capacitance_from_side, design_number, design_text,
                          read_design)

GENERATOR = "kiesa build sampling (kiesa/sampling.py)"
SECTION = "sampling"

# Ports in the order of the .subckt line
PORTS = ("VDD", "VSS", "VIN", "TOP", "SAMPLE")

# Drain, gate, source and body of every device, by group. The three PMOS of
# the boosted node sit in an n-well of their own on BOOT, which rises to
# VIN + VDD while the switch conducts.
STAGES = (
    ("clock inverter", (
        ("inverter_pfet", ("SAMPLEB", "SAMPLE", "VDD", "VDD")),
        ("inverter_nfet", ("SAMPLEB", "SAMPLE", "VSS", "VSS")),
    )),
    ("switch and the input device that lifts BOTTOM to VIN", (
        ("switch", ("TOP", "GATE", "VIN", "VSS")),
        ("input", ("BOTTOM", "GATE", "VIN", "VSS")),
    )),
    ("charge of the bootstrap capacitor to VDD in hold", (
        ("bottom_reset", ("BOTTOM", "SAMPLEB", "VSS", "VSS")),
        ("charge", ("VDD", "GATE", "BOOT", "BOOT")),
    )),
    ("gate switch from BOOT to GATE and its control", (
        ("gate_switch", ("GATE", "CONTROL", "BOOT", "BOOT")),
        ("gate_pull", ("CONTROL", "GATE", "BOOT", "BOOT")),
        ("gate_enable", ("CONTROL", "SAMPLE", "BOTTOM", "VSS")),
    )),
    ("gate discharge through a cascode whose gate is at VDD", (
        ("discharge_cascode", ("GATE", "VDD", "DISCHARGE", "VSS")),
        ("discharge", ("DISCHARGE", "SAMPLEB", "VSS", "VSS")),
    )),
)
CONNECTIONS = {name: nets for _, devices in STAGES for name, nets in devices}

# Bootstrap capacitor, top plate first as the kit's MiM takes it
CAPACITOR_NETS = ("BOOT", "BOTTOM")

# Devices of the fits
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
SLOW_CORNER = "ss_2v5_125c"
FAST_CORNER = "ff_3v6_m40c"
SUPPLY_CORNERS = ("ss_2v5_125c", "tt_3v3_27c", "ff_3v6_m40c")

# Units of the array on each top plate, with its dummy
ARRAY_UNITS = 512

# Capacitor corner of each corner of the specification table
CAPACITOR_CORNERS = {"ss_2v5_125c": "high", "tt_3v3_27c": "nom", "ff_3v6_m40c": "low"}


def parse_mim_corner(text, source):
    """Return the MiM density in fF/um2 and edge growth in um of a capacitor corner file.

    The kit writes each as {nominal+corner_factor*shift}, and a corner run
    sets corner_factor to 1.
    """
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    values = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"\b{name}\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*"
                          rf"{number}\s*\}}", text)
        if not match:
            raise KitError(f"{source} sets {name} in no form of nominal+corner_factor*shift")
        values.append(float(match.group(1)) + float(match.group(2)))
    if values[0] <= 0 or values[1] < 0:
        raise KitError(f"{source} gives a MiM density {values[0]} and edge growth {values[1]}")
    return values[0] * 1e15, values[1] * 1e6


def mim_corner(capacitor_corner, kit=None):
    """Return the MiM density and edge growth of the kit at one capacitor corner."""
    path = model_library(kit).parent / "continuous" / f"parameters_cap_{capacitor_corner}.spice"
    if not path.is_file():
        raise KitError(f"kit has no capacitor corner file {path}")
    return parse_mim_corner(path.read_text(errors="replace"), path.name)


@dataclass(frozen=True)
class Capacitor:
    """The square MiM bootstrap capacitor, side in um."""
    side: float


def read_capacitor(design):
    """Return the drawn bootstrap capacitor of the design."""
    entry = design.get(SECTION, {}).get("capacitor")
    if not isinstance(entry, dict):
        raise DesignError(f"design has no [{SECTION}.capacitor] table")
    side = entry.get("side")
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side) \
            or side < 2.0 or not on_grid(side):
        raise DesignError(f"{SECTION}.capacitor.side is {side!r}, not a side of at least "
                          "2 um on the 0.005 um grid")
    return Capacitor(float(side))


# Schematic

def sampling_schematic(devices, capacitor, cell, generator=GENERATOR):
    """Return the SPICE schematic, one kit instance a unit."""
    groups = instance_groups(STAGES, devices)
    template = ENVIRONMENT.get_template("sampling.spice.j2")
    return template.render(generator=generator, cell=cell, ports=" ".join(PORTS),
                           groups=groups, top=CAPACITOR_NETS[0], bottom=CAPACITOR_NETS[1],
                           side=f"{capacitor.side:g}")


# Sizing from equations

VDD_S = sp.Symbol("V_DD", positive=True)
VIN_S = sp.Symbol("V_IN", nonnegative=True)
KP_N = sp.Symbol("kp_n", positive=True)
KP_P = sp.Symbol("kp_p", positive=True)
VT_LINE = sp.Symbol("V_t", real=True)
VT_N = sp.Symbol("V_tn", positive=True)
VT_P = sp.Symbol("V_tp", positive=True)
ETA = sp.Symbol("eta", nonnegative=True)
ASPECT_SWITCH = sp.Symbol("WL_switch", positive=True)
ASPECT_GATE = sp.Symbol("WL_gate", positive=True)
ASPECT_DISCHARGE = sp.Symbol("WL_discharge", positive=True)
R_TERMINALS = sp.Symbol("R_c", nonnegative=True)
R_SOURCE = sp.Symbol("R_s", nonnegative=True)
C_SIDE = sp.Symbol("C_A", positive=True)
C_GATE = sp.Symbol("C_G", positive=True)
C_BOOT = sp.Symbol("C_B", positive=True)
C_PLATE = sp.Symbol("C_P", nonnegative=True)
C_CLOCK = sp.Symbol("C_K", positive=True)
RATE = sp.Symbol("f_s", positive=True)

# Boosted gate-source voltage. BOOT and GATE share the charge that the capacitor
# held at VDD with the parasitic C_P of BOOT and the load C_G of GATE, both to
# fixed nodes, while BOTTOM rises to VIN.
BOOST = ((C_BOOT + C_PLATE) * VDD_S - (C_PLATE + C_GATE) * VIN_S) \
    / (C_BOOT + C_PLATE + C_GATE)

# Ron of the switch at input VIN, body effect and contacts counted
RON = 1 / (KP_N * ASPECT_SWITCH * (BOOST - VT_LINE - ETA * VIN_S)) + R_TERMINALS

# Track time constant with the source resistance and one side's array
TAU = (RON + R_SOURCE) * C_SIDE

# Boosted gate edge, 10 % to 90 % of the boost, charged by the gate switch in saturation
GATE_CURRENT = KP_P / 2 * ASPECT_GATE * (VDD_S - VT_P) ** 2
RISE = sp.Rational(4, 5) * (VIN_S + BOOST) * C_GATE / GATE_CURRENT

# Gate discharge from VIN + boost to VSS through the cascode and its switch
DISCHARGE_CURRENT = KP_N / 2 * ASPECT_DISCHARGE * (VDD_S - VT_N) ** 2
FALL = C_GATE * (VIN_S + BOOST) / DISCHARGE_CURRENT

# Supply current of both sides: each conversion the boosted gate dumps its charge
# and the inverter swings its load
CURRENT = 2 * RATE * (C_GATE * (VIN_S + BOOST) + C_CLOCK * VDD_S)

EQUATIONS = {"boost": BOOST, "ron": RON, "tau": TAU, "rise": RISE, "fall": FALL,
             "current": CURRENT}


def calculate(name, values):
    """Return the number of a sampling-switch equation at values, {symbol: number}."""
    return calculate_equation(name, values, EQUATIONS)


def terminal_resistance(width_um, resistance):
    """Contacts, mcons and the via1 of one terminal of a drawn unit, in ohm.

    The row generator draws one contact column the height of the diffusion
    less 0.06 um at each end, and one via1 at its top.
    """
    length_nm = round(width_um * 1000) - 120
    terms = series(contact=1 / cut_count(length_nm, "contact"),
                   mcon=1 / cut_count(length_nm, "mcon"), via1=1.0)
    return terms.value(resistance)


def circuit_values(devices, capacitor, design, corner=SLOW_CORNER):
    """Return the aspects and node capacitances of one set of devices at one corner.

    Both MiM capacitors take the density and edge growth of the corner's
    capacitor corner, which at ss 2.5 V 125 C adds a quarter to a unit.
    """
    oxide = design_number(design, "comparator", "oxide_fF_per_um2") * 1e-15
    junction = design_number(design, "comparator", "drain_fF_per_um") * 1e-15

    def width(name):
        return devices[name].w * devices[name].units

    def area(name):
        return devices[name].area_um2

    def aspect(name):
        return width(name) / devices[name].l

    # Gate node: gates of the switch, input and both PMOS it controls, two drains, wiring
    gate = oxide * (area("switch") + area("input") + area("charge") + area("gate_pull")) \
        + junction * (width("gate_switch") + width("discharge_cascode")) \
        + design_number(design, SECTION, "gate_wiring_fF") * 1e-15

    # BOOT node: its wiring to fixed nodes
    plate = design_number(design, SECTION, "boot_wiring_fF") * 1e-15

    # One side's top plate: the array, its wiring, the comparator input and the switch drain
    density, growth = mim_corner(CAPACITOR_CORNERS[corner])
    unit = capacitance_from_side(design_number(design, "unit_capacitor", "route_side_um"),
                                 density, growth)
    route = design_number(design, "unit_capacitor", "route_capacitance_fF")
    pair = read_devices(design)["input_p"]
    side = (ARRAY_UNITS * (unit + route)) * 1e-15 + oxide * pair.area_um2 \
        + junction * width("switch")

    # Clock inverter load: the gates that SAMPLEB drives and the inverter's drains
    clock = oxide * (area("bottom_reset") + area("discharge")) \
        + junction * (width("inverter_pfet") + width("inverter_nfet"))

    # Series of the cascode and its switch
    discharge = 1 / (1 / aspect("discharge_cascode") + 1 / aspect("discharge"))
    return {ASPECT_SWITCH: aspect("switch"), ASPECT_GATE: aspect("gate_switch"),
            ASPECT_DISCHARGE: discharge, C_GATE: gate, C_PLATE: plate, C_SIDE: side,
            C_CLOCK: clock,
            C_BOOT: capacitance_from_side(capacitor.side, density, growth) * 1e-15}


def corner_values(device_fit, body_fit, corner):
    """Return k', thresholds and eta of one corner."""
    for device in (NFET, PFET):
        if corner not in device_fit.get(device, {}):
            raise DesignError(f"device fit has no {device} at {corner}")
    if corner not in body_fit:
        raise DesignError(f"body-effect fit has no corner {corner}")
    nfet, pfet = device_fit[NFET][corner], device_fit[PFET][corner]
    return {KP_N: nfet["kprime"], VT_LINE: nfet["vt"], VT_N: nfet["threshold"],
            KP_P: pfet["kprime"], VT_P: pfet["threshold"], ETA: body_fit[corner]}


def corner_supply(design, corner):
    """Supply of a corner name such as ss_2v5_125c."""
    for key in ("vdd_min_v", "vdd_nominal_v", "vdd_max_v"):
        vdd = design_number(design, "converter", key)
        if corner.split("_")[1] == f"{vdd:g}".replace(".", "v"):
            return vdd
    raise DesignError(f"no converter supply matches corner {corner}")


def evaluate(devices, capacitor, design, device_fit, body_fit):
    """Return the checks of one set of devices against every bound, and the figures."""
    circuit = circuit_values(devices, capacitor, design)
    fast_circuit = circuit_values(devices, capacitor, design, FAST_CORNER)
    resistance = magic_resistances("nfet", "high")
    terminals = 2 * terminal_resistance(devices["switch"].w, resistance) \
        / devices["switch"].units
    common = {**circuit, R_TERMINALS: terminals,
              R_SOURCE: design_number(design, SECTION, "source_ohm"),
              RATE: design_number(design, "converter", "sample_rate_hz")}

    # Track time constant at ss, 2.5 V, 125 C, at the top of the input range
    vdd = design_number(design, "converter", "vdd_min_v")
    slow = {**common, **corner_values(device_fit, body_fit, SLOW_CORNER), VDD_S: vdd}
    top = {**slow, VIN_S: vdd}
    figure = {"boost": calculate("boost", top),
              "drive": calculate("boost", top) - slow[ETA] * vdd,
              "ron_low": calculate("ron", {**slow, VIN_S: 0.0}),
              "ron_high": calculate("ron", {**slow, VIN_S: vdd}),
              "tau": calculate("tau", {**slow, VIN_S: vdd}),
              "fall": calculate("fall", {**slow, VIN_S: vdd}),
              "gate_fF": circuit[C_GATE] * 1e15, "side_fF": circuit[C_SIDE] * 1e15,
              "boot_fF": circuit[C_BOOT] * 1e15, "terminals": terminals}

    # Boosted gate edge at ff, 3.6 V, -40 C, where it is fastest
    vmax = design_number(design, "converter", "vdd_max_v")
    fast = {**common, **fast_circuit, **corner_values(device_fit, body_fit, FAST_CORNER),
            VDD_S: vmax}
    figure["rise"] = calculate("rise", {**fast, VIN_S: vmax})
    figure["turn_on"] = calculate("rise", top)

    # Supply current at 3.3 V, with the input at VDD
    nominal = design_number(design, "converter", "vdd_nominal_v")
    currents = [calculate("current", {**common,
                                      **circuit_values(devices, capacitor, design, corner),
                                      **corner_values(device_fit, body_fit, corner),
                                      VDD_S: nominal, VIN_S: nominal})
                for corner in SUPPLY_CORNERS]
    figure["current"] = max(currents)

    # Bounds
    tau_max = design_number(design, "settling", "track_time_constant_max_ns")
    width_min = design_number(design, SECTION, "switch_width_min_um")
    checks = [
        Check("track time constant", figure["tau"] * 1e9, tau_max, "ns",
              "(Ron + R_s) C_A at VIN = VDD, ss 2.5 V 125 C"),
        Check("gate drive in the fit", figure["drive"],
              device_fit[NFET][SLOW_CORNER]["window"][0], "V",
              "VGS - eta VIN at VIN = VDD, within the window of the Ron fit", least=True),
        Check("switch width", devices["switch"].w * devices["switch"].units, width_min, "um",
              "quarter-width fault still a legal device", least=True),
        Check("boosted gate edge", figure["rise"] * 1e9,
              design_number(design, SECTION, "rise_time_min_ns"), "ns",
              "10 % to 90 % at ff 3.6 V -40 C", least=True),
        Check("bootstrap turn-on", figure["turn_on"] * 1e9,
              design_number(design, SECTION, "turn_on_time_max_ns"), "ns",
              "10 % to 90 % at ss 2.5 V 125 C, within the track window's share"),
        Check("gate discharge", figure["fall"] * 1e9,
              design_number(design, SECTION, "fall_time_max_ns"), "ns",
              "from VIN + boost to VSS at VIN = VDD, ss 2.5 V 125 C"),
        Check("supply current", figure["current"] * 1e6,
              design_number(design, "supply_current_ua", "bootstrap"), "uA",
              "both sides at 3.3 V, the worst corner"),
    ]
    return checks, figure


def drawn_area(devices, capacitor):
    """Gate areas and the MiM area, the terms that the search trades."""
    return devices["switch"].area_um2 + devices["gate_switch"].area_um2 + capacitor.side ** 2


def search(devices, capacitor, design, device_fit, body_fit):
    """Search the switch width and the capacitor side for the smallest area."""
    trials = int(design_number(design, SECTION, "trials"))
    seed = int(design_number(design, SECTION, "seed"))
    width_min = design_number(design, SECTION, "switch_width_min_um")
    switch, gate = devices["switch"], devices["gate_switch"]

    def candidate(trial):
        width = trial.suggest_float("switch_w", width_min, 4 * width_min, step=0.005)
        side = trial.suggest_float("capacitor_side", 2.0, 20.0, step=0.005)
        length = trial.suggest_float("gate_switch_l", 0.5, 8.0, step=0.005)
        chosen = dict(devices)
        chosen["switch"] = Device("switch", switch.device, width, switch.l, 1)
        chosen["gate_switch"] = Device("gate_switch", gate.device, gate.w, length, 1)
        return chosen, Capacitor(side)

    def objective(trial):
        chosen, chosen_capacitor = candidate(trial)
        checks, _ = evaluate(chosen, chosen_capacitor, design, device_fit, body_fit)
        penalty = sum(check.shortfall for check in checks)
        return drawn_area(chosen, chosen_capacitor) * (1 + 100 * penalty)

    # Search with a seeded sampler and a fixed number of trials
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=seed))
    study.optimize(objective, n_trials=trials)
    return candidate(study.best_trial)


def size_sampling(design, device_fit, body_fit):
    """Check the drawn devices against every bound and run the search."""
    devices = read_devices(design, SECTION, CONNECTIONS)
    capacitor = read_capacitor(design)
    checks, figures = evaluate(devices, capacitor, design, device_fit, body_fit)
    chosen, chosen_capacitor = search(devices, capacitor, design, device_fit, body_fit)
    chosen_checks, chosen_figures = evaluate(chosen, chosen_capacitor, design, device_fit,
                                             body_fit)
    return {"devices": devices, "capacitor": capacitor, "checks": checks, "figures": figures,
            "chosen": chosen, "chosen_capacitor": chosen_capacitor,
            "chosen_checks": chosen_checks, "chosen_figures": chosen_figures,
            "missed": [check.name for check in checks if not check.met]}


def print_sizing(result):
    """Print each bound with the searched and the drawn figure."""
    print("sampling switch, bounds with the searched and the drawn point:")
    print(f"  {'bound':<22} {'limit':>10} {'searched':>10} {'drawn':>10}  unit  about")
    for searched, drawn in zip(result["chosen_checks"], result["checks"]):
        sense = ">=" if drawn.least else "<="
        print(f"  {drawn.name:<22} {sense}{drawn.limit:>8.3f} {searched.figure:>10.3f} "
              f"{drawn.figure:>10.3f}  {drawn.unit:<4}  {drawn.about}")
    for label, devices, capacitor, figures in (
            ("searched", result["chosen"], result["chosen_capacitor"],
             result["chosen_figures"]),
            ("drawn", result["devices"], result["capacitor"], result["figures"])):
        switch = devices["switch"]
        gate = devices["gate_switch"]
        print(f"  {label}: switch {switch.units} x {switch.w:g}/{switch.l:g} um, gate switch "
              f"{gate.w:g}/{gate.l:g} um, capacitor "
              f"{capacitor.side:g} um square ({figures['boot_fF']:.1f} fF), VGS "
              f"{figures['boost']:.3f} V at VIN = VDD, Ron {figures['ron_low']:.0f} to "
              f"{figures['ron_high']:.0f} ohm, GATE {figures['gate_fF']:.1f} fF, side "
              f"{figures['side_fF']:.0f} fF")


def read_fits(device_path, body_path):
    """Return the device fit with each corner's fitted window, and the body fit."""
    import tomllib

    device_fit = read_device_fit(device_path)
    table = tomllib.loads(Path(device_path).read_text())
    for corner, values in device_fit[NFET].items():
        window = table[NFET][corner].get("window_v")
        if not isinstance(window, list) or len(window) != 2 or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool)
                for value in window):
            raise DesignError(f"{device_path}: {NFET}.{corner}.window_v is not two numbers")
        values["window"] = (float(window[0]), float(window[1]))
    return device_fit, read_body_fit(body_path)


# Views

def build_sampling(root=".", design_path="design/sar10.toml", layout=True):
    """Write the schematic and the Magic Tcl of the sampling switch."""
    root = Path(root)
    design = read_design(root / design_path)
    cell = design_text(design, SECTION, "cell")
    devices = read_devices(design, SECTION, CONNECTIONS)
    capacitor = read_capacitor(design)
    count = sum(device.units for device in devices.values())
    print(f"sampling switch {cell}: {count} device units, capacitor {capacitor.side:g} um "
          "square", flush=True)
    (root / "cells" / f"{cell}.spice").write_text(sampling_schematic(devices, capacitor, cell))
    print(f"wrote cells/{cell}.spice", flush=True)
    if layout:
        from kiesa.layout.sampling import sampling_tcl
        (root / "layout" / f"{cell}.tcl").write_text(
            sampling_tcl(devices, capacitor, cell, f"build/gds/{cell}.gds"))
        print(f"wrote layout/{cell}.tcl", flush=True)
    return devices, capacitor


def main(argv) -> int:
    """Run `kiesa build sampling`."""
    parser = argparse.ArgumentParser(prog="kiesa build sampling",
                                     description="Write the views of the sampling switch.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--design", default="design/sar10.toml")
    args = parser.parse_args(argv)
    try:
        build_sampling(args.root, args.design)
    except (ValueError, KitError, OSError) as error:
        print(f"kiesa build sampling: {error}", file=sys.stderr)
        return 1
    return 0
