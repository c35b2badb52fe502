"""Comparator sar10_comp"""

import argparse
import functools
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import sympy as sp
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from kiesa.kit import KitError
from kiesa.netlist import ENVIRONMENT
from kiesa.sizing import DesignError, design_number, design_text, read_design

GENERATOR = "kiesa build comparator (kiesa/comparator.py)"
SECTION = "comparator"

# Ports in the order of the .subckt line
PORTS = ("VDD", "VSS", "INP", "INN", "LATCH", "OUTP", "OUTN")

# Smallest device of the kit's thick-oxide models, in um
WIDTH_MIN_UM = 0.42
LENGTH_MIN_UM = 0.5

# Manufacturing grid of the kit, in um
GRID_UM = 0.005

# Drain, gate, source and body of every device, by stage
STAGES = (
    ("first stage: input pair, dummies, mirrored tail source over its clocked switch", (
        ("input_p", ("DIP", "INP", "TAIL", "VSS")),
        ("input_n", ("DIN", "INN", "TAIL", "VSS")),
        ("dummy", ("VSS", "VSS", "VSS", "VSS")),
        ("tail_source", ("TAIL", "BIAS", "SOURCE", "VSS")),
        ("tail_switch", ("SOURCE", "LATCH", "VSS", "VSS")),
        ("reset_p", ("DIP", "LATCH", "VDD", "VDD")),
        ("reset_n", ("DIN", "LATCH", "VDD", "VDD")),
    )),
    ("bias of the tail source, the only static current, and its decoupling gate", (
        ("bias_load", ("BIAS", "VSS", "VDD", "VDD")),
        ("bias_mirror", ("BIAS", "BIAS", "VSS", "VSS")),
        ("bias_capacitor", ("VSS", "BIAS", "VSS", "VSS")),
    )),
    ("clock inverter for the output resets", (
        ("clock_pfet", ("LATCHB", "LATCH", "VDD", "VDD")),
        ("clock_nfet", ("LATCHB", "LATCH", "VSS", "VSS")),
    )),
    ("second stage: release devices over the cross-coupled pairs, output resets", (
        ("release_p", ("MIDP", "DIP", "VDD", "VDD")),
        ("release_n", ("MIDN", "DIN", "VDD", "VDD")),
        ("latch_pfet_p", ("OUTP", "OUTN", "MIDP", "VDD")),
        ("latch_pfet_n", ("OUTN", "OUTP", "MIDN", "VDD")),
        ("latch_nfet_p", ("OUTP", "OUTN", "VSS", "VSS")),
        ("latch_nfet_n", ("OUTN", "OUTP", "VSS", "VSS")),
        ("output_reset_p", ("OUTP", "LATCHB", "VSS", "VSS")),
        ("output_reset_n", ("OUTN", "LATCHB", "VSS", "VSS")),
    )),
)
CONNECTIONS = {name: nets for _, devices in STAGES for name, nets in devices}

# Devices whose thermal noise the noise bench injects
NOISY = ("input_p", "input_n", "latch_pfet_p", "latch_pfet_n", "latch_nfet_p",
         "latch_nfet_n", "release_p", "release_n")


@dataclass(frozen=True)
class Device:
    name: str
    device: str
    w: float
    l: float
    units: int

    @property
    def area_um2(self):
        """Gate area of all units."""
        return self.w * self.l * self.units


def on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) < 1e-6


def read_devices(design, section=SECTION, connections=None):
    """Return {name: Device} of one block of the design, every device legal."""
    connections = CONNECTIONS if connections is None else connections
    table = design.get(section, {}).get("devices") if isinstance(design.get(section), dict) \
        else None
    if not isinstance(table, dict):
        raise DesignError(f"design has no [{section}.devices] table")
    unknown = sorted(set(table) - set(connections))
    missing = sorted(set(connections) - set(table))
    if unknown or missing:
        raise DesignError(f"{section} devices unknown: {unknown or 'none'}, "
                          f"missing: {missing or 'none'}")
    devices = {}
    for name in connections:
        entry = table[name]
        if not isinstance(entry, dict):
            raise DesignError(f"{section} device {name} is not a table")
        kind = entry.get("device")
        if kind not in ("nfet", "pfet"):
            raise DesignError(f"{section} device {name} is {kind!r}, not nfet or pfet")
        body = connections[name][3]
        if (kind == "nfet") != (body == "VSS"):
            raise DesignError(f"{section} device {name} is a {kind} with its body on {body}")
        values = {}
        for key, least in (("w", WIDTH_MIN_UM), ("l", LENGTH_MIN_UM)):
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise DesignError(f"{section} device {name}.{key} is missing or not a number")
            if value < least - 1e-9 or not on_grid(value):
                raise DesignError(f"{section} device {name}.{key} = {value} um is below "
                                  f"{least} um or off the {GRID_UM} um grid")
            values[key] = float(value)
        units = entry.get("units")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise DesignError(f"{section} device {name}.units is {units!r}, not a whole "
                              "number of at least 1")
        devices[name] = Device(name, kind, values["w"], values["l"], units)
    return devices


def instance_name(name, unit):
    return f"X{name.upper()}{unit + 1}"


def instance_groups(stages, devices):
    """Return the schematic's groups of kit instances, one instance a unit."""
    groups = []
    for about, members in stages:
        instances = []
        for name, (drain, gate, source, body) in members:
            device = devices[name]
            for unit in range(device.units):
                instances.append({"name": instance_name(name, unit), "drain": drain,
                                  "gate": gate, "source": source, "body": body,
                                  "device": device.device, "w": f"{device.w:g}",
                                  "l": f"{device.l:g}"})
        groups.append({"about": about, "instances": instances})
    return groups


def comparator_schematic(devices, cell, generator=GENERATOR):
    """Return the SPICE schematic, one kit instance a unit."""
    template = ENVIRONMENT.get_template("comparator.spice.j2")
    return template.render(generator=generator, cell=cell, ports=" ".join(PORTS),
                           groups=instance_groups(STAGES, devices))


def build_comparator(root=".", design_path="design/sar10.toml", layout=True):
    """Write the schematic and the Magic Tcl of the comparator."""
    root = Path(root)
    design = read_design(root / design_path)
    cell = design_text(design, SECTION, "cell")
    devices = read_devices(design)
    count = sum(device.units for device in devices.values())
    print(f"comparator {cell}: {count} device units", flush=True)
    (root / "cells" / f"{cell}.spice").write_text(comparator_schematic(devices, cell))
    print(f"wrote cells/{cell}.spice", flush=True)
    if layout:
        from kiesa.layout.comparator import comparator_tcl
        (root / "layout" / f"{cell}.tcl").write_text(
            comparator_tcl(devices, cell, f"build/gds/{cell}.gds"))
        print(f"wrote layout/{cell}.tcl", flush=True)
    return devices


def main(argv) -> int:
    """Run `kiesa build comparator`."""
    parser = argparse.ArgumentParser(prog="kiesa build comparator",
                                     description="Write the views of the comparator.")
    parser.add_argument("--root", default=".", help="project root")
    parser.add_argument("--design", default="design/sar10.toml")
    args = parser.parse_args(argv)
    try:
        build_comparator(args.root, args.design)
    except (ValueError, KitError, OSError) as error:
        print(f"kiesa build comparator: {error}", file=sys.stderr)
        return 1
    return 0


# Sizing from equations

# Devices of the fits
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# Corner of the noise, offset, decision and headroom bounds
SLOW_CORNER = "ss_2v5_125c"

# Corners of the supply current, both at the nominal supply. The fast corner's
# k' and thresholds were fitted at 3.6 V and are taken unchanged at 3.3 V.
SUPPLY_CORNERS = ("tt_3v3_27c", "ff_3v6_m40c")

# Share of a saturated device's gate oxide that lies between gate and source
SOURCE_SHARE = 2 / 3

# Halves of the comparator that the equations take as equal
HALVES = (("input_p", "input_n"), ("reset_p", "reset_n"), ("release_p", "release_n"),
          ("latch_pfet_p", "latch_pfet_n"), ("latch_nfet_p", "latch_nfet_n"),
          ("output_reset_p", "output_reset_n"))

# Symbols in SI units, thresholds as magnitudes and aspects as W units / L
VDD_S = sp.Symbol("V_DD", positive=True)
COMMON = sp.Symbol("V_CM", positive=True)
KP_N = sp.Symbol("kp_n", positive=True)
KP_P = sp.Symbol("kp_p", positive=True)
VT_N = sp.Symbol("V_tn", positive=True)
VT_P = sp.Symbol("V_tp", positive=True)
ASPECT_LOAD = sp.Symbol("WL_load", positive=True)
ASPECT_MIRROR = sp.Symbol("WL_mirror", positive=True)
ASPECT_SOURCE = sp.Symbol("WL_source", positive=True)
ASPECT_SWITCH = sp.Symbol("WL_switch", positive=True)
ASPECT_PAIR = sp.Symbol("WL_pair", positive=True)
ASPECT_RESET = sp.Symbol("WL_reset", positive=True)
ASPECT_RELEASE = sp.Symbol("WL_release", positive=True)
ASPECT_LATCH = sp.Symbol("WL_latch", positive=True)
AREA_PAIR = sp.Symbol("a_pair", positive=True)
AREA_RELEASE = sp.Symbol("a_release", positive=True)
AREA_LATCH_P = sp.Symbol("a_latch_p", positive=True)
AREA_LATCH_N = sp.Symbol("a_latch_n", positive=True)
PELGROM_N = sp.Symbol("A_n", positive=True)
PELGROM_P = sp.Symbol("A_p", positive=True)
MULTIPLE = sp.Symbol("z", positive=True)
GAMMA = sp.Symbol("gamma", positive=True)
KT = sp.Symbol("kT", positive=True)
SLOPE = sp.Symbol("n", positive=True)
THERMAL = sp.Symbol("U_T", positive=True)
C_NODE = sp.Symbol("C_D", positive=True)
C_TAIL = sp.Symbol("C_T", positive=True)
C_MID = sp.Symbol("C_M", positive=True)
C_OUT = sp.Symbol("C_O", positive=True)
C_CLOCK = sp.Symbol("C_L", positive=True)
LSB_S = sp.Symbol("LSB", positive=True)
INPUT = sp.Symbol("q", positive=True)
RATE = sp.Symbol("f_d", positive=True)

# Bias load in saturation, mirrored into the tail
BIAS = KP_P / 2 * ASPECT_LOAD * (VDD_S - VT_P) ** 2
TAIL = BIAS * ASPECT_SOURCE / ASPECT_MIRROR

# Overdrive of the pair, set by the tail current and the pair's aspect alone.
# The pair runs in moderate inversion, so the square-law overdrive is joined to
# its weak-inversion floor 2 n U_T, where gm = I / (n U_T).
FLOOR = 2 * SLOPE * THERMAL
OVERDRIVE = sp.sqrt(TAIL / (KP_N * ASPECT_PAIR) + FLOOR ** 2)

# Transconductance of one side
TRANSCONDUCTANCE = TAIL / OVERDRIVE

# Gain of the integrating stage. The release PMOS fire once DIP or DIN has
# fallen by |Vtp|. At decision 10 the pair's gates sit near VDD, so the pair
# leaves saturation once its drains have fallen by Vtn.
GAIN_FIRST = 2 * VT_P / OVERDRIVE
GAIN_LAST = 2 * sp.Min(VT_N, VT_P) / OVERDRIVE

# Threshold spread of each pair
SIGMA_PAIR = PELGROM_N * sp.sqrt(2 / AREA_PAIR)
SIGMA_LATCH = sp.sqrt(2 * PELGROM_P ** 2 / AREA_RELEASE + 2 * PELGROM_P ** 2 / AREA_LATCH_P
                      + 2 * PELGROM_N ** 2 / AREA_LATCH_N)

# Offset at decisions 1 and 10
SIGMA_FIRST = sp.sqrt(SIGMA_PAIR ** 2 + (SIGMA_LATCH / GAIN_FIRST) ** 2)
SIGMA_LAST = sp.sqrt(SIGMA_PAIR ** 2 + (SIGMA_LATCH / GAIN_LAST) ** 2)
OFFSET = MULTIPLE * SIGMA_LAST

# Offset difference o1 - o10
DIFFERENCE = SIGMA_LATCH * (1 / GAIN_LAST - 1 / GAIN_FIRST)

# Integration until the release PMOS fire. Once the pair leaves saturation at
# decision 10, TAIL falls with DIP and DIN and takes a share of the current.
INTEGRATION_FIRST = C_NODE * VT_P / (TAIL / 2)
INTEGRATION_LAST = (C_NODE * VT_P + C_TAIL / 2 * sp.Max(VT_P - VT_N, 0)) / (TAIL / 2)

# Noise of the integrating pair
NOISE = sp.sqrt(4 * KT * GAMMA / (TRANSCONDUCTANCE * INTEGRATION_FIRST))

# Current of a release PMOS in series with its cross-coupled PMOS
LATCH_CURRENT = KP_P / 2 / (1 / ASPECT_RELEASE + 1 / ASPECT_LATCH) * (VDD_S - VT_P) ** 2

# Regeneration from q LSB times the gain to VDD/2 between the outputs
TAU = C_OUT / sp.sqrt(2 * KP_P * ASPECT_LATCH * LATCH_CURRENT)
REGENERATION_FIRST = TAU * sp.Max(sp.log(VDD_S / 2 / (INPUT * LSB_S * GAIN_FIRST)), 0)
REGENERATION_LAST = TAU * sp.Max(sp.log(VDD_S / 2 / (INPUT * LSB_S * GAIN_LAST)), 0)
DECISION_FIRST = INTEGRATION_FIRST + REGENERATION_FIRST
DECISION_LAST = INTEGRATION_LAST + REGENERATION_LAST

# Headroom of the tail source at VDD/2
TAIL_SATURATION = sp.sqrt(2 * TAIL / (KP_N * ASPECT_SOURCE) + FLOOR ** 2)
SWITCH_DROP = TAIL / (KP_N * ASPECT_SWITCH * (VDD_S - VT_N))
HEADROOM = VDD_S / 2 - VT_N - OVERDRIVE - TAIL_SATURATION - SWITCH_DROP

# Crowbar in reset. Until the reset PMOS have lifted DIP and DIN by VDD - |Vtp|,
# and TAIL with them towards V_CM - Vtn, the release and cross-coupled PMOS of
# the high output still conduct into its output reset.
RESET_CURRENT = KP_P / 2 * ASPECT_RESET * (VDD_S - VT_P) ** 2
TAIL_SWING = sp.Max(COMMON - VT_N, 0)
RECHARGE = (C_NODE * (VDD_S - VT_P) + C_TAIL / 2 * sp.Min(TAIL_SWING, VDD_S - VT_P)) \
    / RESET_CURRENT

# Charge of one decision. The first stage discharges DIP, DIN and TAIL fully
# in every high phase, and TAIL recharges to V_CM - Vtn.
CHARGE = 2 * C_NODE * VDD_S + C_TAIL * TAIL_SWING + 2 * C_MID * (VDD_S - VT_P) \
    + (C_OUT + C_CLOCK) * VDD_S + LATCH_CURRENT * RECHARGE

# Supply current
CURRENT = BIAS + RATE * CHARGE

EQUATIONS = {
    "bias": BIAS, "tail": TAIL, "overdrive": OVERDRIVE, "transconductance": TRANSCONDUCTANCE,
    "gain_first": GAIN_FIRST, "gain_last": GAIN_LAST, "sigma_pair": SIGMA_PAIR,
    "sigma_latch": SIGMA_LATCH, "sigma_first": SIGMA_FIRST, "sigma_last": SIGMA_LAST,
    "offset": OFFSET, "difference": DIFFERENCE, "integration_first": INTEGRATION_FIRST,
    "integration_last": INTEGRATION_LAST, "noise": NOISE, "latch_current": LATCH_CURRENT,
    "tau": TAU, "regeneration_first": REGENERATION_FIRST,
    "regeneration_last": REGENERATION_LAST, "decision_first": DECISION_FIRST,
    "decision_last": DECISION_LAST, "tail_saturation": TAIL_SATURATION,
    "switch_drop": SWITCH_DROP, "headroom": HEADROOM, "recharge": RECHARGE, "charge": CHARGE,
    "current": CURRENT,
}

# Printed equations
PRINTED = ("overdrive", "gain_first", "gain_last", "offset", "difference", "noise",
           "decision_first", "decision_last", "headroom", "current")


@functools.cache
def compiled(expression):
    """Return the free symbols of an equation and a function of them."""
    symbols = tuple(sorted(expression.free_symbols, key=lambda symbol: symbol.name))
    return symbols, sp.lambdify(symbols, expression, modules="math")


def calculate(name, values, equations=None):
    """Return the number of an equation of equations, the comparator's by default, at values."""
    symbols, function = compiled((EQUATIONS if equations is None else equations)[name])
    missing = [symbol.name for symbol in symbols if symbol not in values]
    if missing:
        raise ValueError(f"equation {name} lacks {', '.join(missing)}")
    result = float(function(*(values[symbol] for symbol in symbols)))
    if not math.isfinite(result):
        raise DesignError(f"equation {name} gives {result}")
    return result


@dataclass(frozen=True)
class Check:
    name: str
    figure: float
    limit: float
    unit: str
    about: str
    least: bool = False

    @property
    def met(self):
        return self.figure >= self.limit if self.least else self.figure <= self.limit

    @property
    def shortfall(self):
        """Distance past the limit, relative to the limit unless that is zero."""
        if self.met:
            return 0.0
        return abs(self.figure - self.limit) / (abs(self.limit) or 1.0)


def greatest(figures):
    """Return (name, figure) of the greatest figure of {name: figure}, the first of equal ones."""
    if not figures:
        raise ValueError("no figure to choose from")
    winner = None
    for name, figure in figures.items():
        if winner is None or figure > winner[1]:
            winner = (name, figure)
    return winner


def read_pelgrom(design, mismatch_path):
    """Return the threshold mismatch of one device, (A_n, A_p) in V um, and its source.

    data/mismatch_fit.toml gives a_vt_mV_um for the difference of a pair,
    sqrt(2) times the coefficient of one device. Without that file the design
    file's coefficients of one device stand.
    """
    from kiesa.mismatch import read_mismatch_fit

    path = Path(mismatch_path)
    if path.is_file():
        fit = read_mismatch_fit(path)
        return (fit[NFET]["a_vt_mV_um"] / math.sqrt(2) / 1000,
                fit[PFET]["a_vt_mV_um"] / math.sqrt(2) / 1000), str(path)
    return (design_number(design, SECTION, "pelgrom_nfet_mv_um") / 1000,
            design_number(design, SECTION, "pelgrom_pfet_mv_um") / 1000), "design file"


def corner_values(device_fit, corner):
    """Return k' and threshold magnitudes of both devices at one corner."""
    values = {}
    for device, kprime, threshold in ((NFET, KP_N, VT_N), (PFET, KP_P, VT_P)):
        entry = device_fit.get(device, {}).get(corner)
        if not isinstance(entry, dict) or "kprime" not in entry or "threshold" not in entry:
            raise DesignError(f"device fit has no k' and threshold of {device} at {corner}")
        values[kprime] = entry["kprime"]
        values[threshold] = entry["threshold"]
    return values


def check_halves(devices):
    """Make sure both halves of each pair are equal, as the equations assume."""
    for first, second in HALVES:
        one, other = devices[first], devices[second]
        if (one.device, one.w, one.l, one.units) != (other.device, other.w, other.l,
                                                     other.units):
            raise DesignError(f"comparator devices {first} and {second} differ; the sizing "
                              "equations take both halves as equal")


def circuit_values(devices, design):
    """Return the aspects, areas and node capacitances of one set of devices."""
    check_halves(devices)
    oxide = design_number(design, SECTION, "oxide_fF_per_um2") * 1e-15
    junction = design_number(design, SECTION, "drain_fF_per_um") * 1e-15
    load = design_number(design, SECTION, "load_fF") * 1e-15

    def aspect(name):
        device = devices[name]
        return device.w * device.units / device.l

    def width(name):
        device = devices[name]
        return device.w * device.units

    def area(name):
        return devices[name].area_um2

    # Integrating node
    node = oxide * area("release_p") + junction * (width("input_p") + width("reset_p"))

    # TAIL node
    tail = junction * (2 * width("input_p") + width("tail_source")) \
        + SOURCE_SHARE * oxide * 2 * area("input_p")

    # Middle node
    middle = junction * (width("release_p") + width("latch_pfet_p"))

    # Output node
    output = oxide * (area("latch_pfet_p") + area("latch_nfet_p")) + junction * (
        width("latch_pfet_p") + width("latch_nfet_p") + width("output_reset_p")) + load

    # LATCHB node
    clock = junction * (width("clock_pfet") + width("clock_nfet")) \
        + oxide * 2 * area("output_reset_p")

    return {ASPECT_LOAD: aspect("bias_load"), ASPECT_MIRROR: aspect("bias_mirror"),
            ASPECT_SOURCE: aspect("tail_source"), ASPECT_SWITCH: aspect("tail_switch"),
            ASPECT_PAIR: aspect("input_p"), ASPECT_RESET: aspect("reset_p"),
            ASPECT_RELEASE: aspect("release_p"), ASPECT_LATCH: aspect("latch_pfet_p"),
            AREA_PAIR: area("input_p"), AREA_RELEASE: area("release_p"),
            AREA_LATCH_P: area("latch_pfet_p"), AREA_LATCH_N: area("latch_nfet_p"),
            C_NODE: node, C_TAIL: tail, C_MID: middle, C_OUT: output, C_CLOCK: clock}


def thermal_values(celsius):
    """Return kT and U_T at a temperature in C."""
    kelvin = celsius + zero_Celsius
    if kelvin <= 0:
        raise DesignError(f"temperature {celsius} C is below absolute zero")
    return {KT: Boltzmann * kelvin, THERMAL: Boltzmann * kelvin / elementary_charge}


def evaluate(devices, design, device_fit, pelgrom):
    """Return the checks of one set of devices against every bound, and the figures."""
    section = SECTION
    bits = design_number(design, "converter", "resolution_bit")
    vdd = design_number(design, "converter", "vdd_min_v")
    nominal = design_number(design, "converter", "vdd_nominal_v")
    hot = design_number(design, "converter", "temperature_c", positive=False)
    cold = design_number(design, section, "cold_temperature_c", positive=False)
    high = 1 / design_number(design, "converter", "clock_hz") / 2
    decisions = design_number(design, section, "decisions_per_conversion")
    rate = design_number(design, "converter", "sample_rate_hz") * decisions
    circuit = circuit_values(devices, design)
    common = {**circuit, PELGROM_N: pelgrom[0], PELGROM_P: pelgrom[1],
              MULTIPLE: design_number(design, section, "offset_sigma_multiple"),
              GAMMA: design_number(design, section, "noise_gamma"),
              SLOPE: design_number(design, section, "slope_factor"),
              INPUT: design_number(design, section, "decision_input_lsb"), RATE: rate}

    # Noise, offset and decision at ss, 2.5 V, 125 C
    lsb = vdd / 2 ** (bits - 1)
    slow = {**common, **corner_values(device_fit, SLOW_CORNER), **thermal_values(hot),
            VDD_S: vdd, LSB_S: lsb}
    figure = {name: calculate(name, slow) for name in (
        "bias", "tail", "overdrive", "transconductance", "gain_first", "gain_last",
        "sigma_pair", "sigma_latch", "sigma_first", "sigma_last", "offset", "difference",
        "integration_first", "integration_last", "noise", "latch_current", "tau",
        "regeneration_first", "regeneration_last", "decision_first", "decision_last")}
    figure["headroom_hot"] = calculate("headroom", slow)
    decision_case, decision = greatest({"VDD/2": figure["decision_first"],
                                        "last common mode": figure["decision_last"]})

    # Headroom at ss, 2.5 V, -40 C. The design file gives the cold thresholds,
    # and k' keeps its lower value of 125 C.
    cold_values = {**slow, **thermal_values(cold),
                   VT_N: design_number(design, section, "threshold_nfet_ss_m40c_v"),
                   VT_P: design_number(design, section, "threshold_pfet_ss_m40c_v")}
    for name in ("tail_saturation", "switch_drop", "headroom"):
        figure[name] = calculate(name, cold_values)
    figure["tail_cold"] = calculate("tail", cold_values)
    figure["overdrive_cold"] = calculate("overdrive", cold_values)

    # Supply current at the nominal supply
    currents = {}
    for corner in SUPPLY_CORNERS:
        for label, level in (("VDD/2", nominal / 2),
                             ("last common mode", nominal * (1 - 2 ** -decisions))):
            values = {**common, **corner_values(device_fit, corner), VDD_S: nominal,
                      COMMON: level}
            currents[f"{corner} {label}"] = calculate("current", values)
    current_case, current = greatest(currents)
    figure["currents"] = currents

    target = design_number(design, section, "noise_target_lsb_rms")
    limit = design_number(design, "offset", "limit_mv")
    difference = design_number(design, section, "offset_difference_sigma_max_lsb")
    share = design_number(design, section, "decision_time_share")
    budget = design_number(design, "supply_current_ua", "comparator")
    multiple = common[MULTIPLE]
    checks = [
        Check("noise", figure["noise"] / lsb, target, "LSB rms",
              "integrating pair over C |Vtp| / (I/2)"),
        Check("offset", figure["offset"] * 1e3, limit, "mV",
              f"{multiple:g} sigma at decision 10, the lower gain"),
        Check("difference", figure["difference"] / lsb, difference, "LSB",
              "sigma of o1 - o10 from the latch's share"),
        Check("decision", decision * 1e9, share * high * 1e9, "ns",
              f"{share:g} of the high phase, worst at {decision_case}"),
        Check("current", current * 1e6, budget, "uA",
              f"{nominal:g} V, {rate / 1e6:g} M decisions/s, worst {current_case}"),
        Check("headroom", figure["headroom"], 0.0, "V",
              f"tail source at VDD/2, ss, {vdd:g} V, {cold:g} C", least=True),
    ]
    return checks, figure


# Searched sizes, (least, greatest, step) of a width in um, (least, greatest) of units
SPACE = {
    "pair_w": (0.5, 16.0, 0.5),
    "pair_units": (1, 12),
    "release_w": (0.5, 16.0, 0.5),
    "latch_pfet_w": (0.5, 8.0, 0.5),
    "latch_nfet_w": (0.5, 8.0, 0.5),
    "tail_units": (1, 24),
}

# Devices whose gate area the search minimises
SEARCHED = ("input_p", "input_n", "dummy", "release_p", "release_n", "latch_pfet_p",
            "latch_pfet_n", "latch_nfet_p", "latch_nfet_n", "tail_source")


def with_point(devices, point):
    """Return the devices with the searched sizes of point, {name: value} of SPACE."""
    changed = dict(devices)

    def resize(name, w=None, units=None):
        device = devices[name]
        changed[name] = Device(name, device.device, device.w if w is None else w, device.l,
                               device.units if units is None else units)

    for name in ("input_p", "input_n"):
        resize(name, point["pair_w"], point["pair_units"])
    resize("dummy", point["pair_w"])
    for name in ("release_p", "release_n"):
        resize(name, point["release_w"])
    for name in ("latch_pfet_p", "latch_pfet_n"):
        resize(name, point["latch_pfet_w"])
    for name in ("latch_nfet_p", "latch_nfet_n"):
        resize(name, point["latch_nfet_w"])
    resize("tail_source", units=point["tail_units"])
    return changed


def drawn_point(devices):
    """Return the searched sizes of the drawn devices."""
    return {"pair_w": devices["input_p"].w, "pair_units": devices["input_p"].units,
            "release_w": devices["release_p"].w, "latch_pfet_w": devices["latch_pfet_p"].w,
            "latch_nfet_w": devices["latch_nfet_p"].w,
            "tail_units": devices["tail_source"].units}


def searched_area(devices):
    return sum(devices[name].area_um2 for name in SEARCHED)


def score(checks, area, ceiling):
    """Return the area of a point that meets every bound, and more than ceiling otherwise.

    ceiling is the area of the largest point of the search. A point that misses
    a bound scores ceiling times one plus its relative shortfalls, plus its area.
    """
    missed = [check for check in checks if not check.met]
    if not missed:
        return area
    return ceiling * (1 + sum(check.shortfall for check in missed)) + area


def search(devices, design, device_fit, pelgrom, trials=None):
    """Choose the searched sizes with Optuna, the drawn point as the first trial.

    Returns the chosen point and its devices.
    """
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if trials is None:
        trials = design_number(design, SECTION, "trials")
    if trials != int(trials) or trials < 1:
        raise DesignError(f"comparator search of {trials} trials is not a whole number")
    seed = design_number(design, SECTION, "seed", positive=False)
    if seed != int(seed) or seed < 0:
        raise DesignError(f"comparator search seed {seed} is not a whole number")

    # Area of the largest point, which every missed point exceeds
    largest = {name: bounds[1] for name, bounds in SPACE.items()}
    ceiling = searched_area(with_point(devices, largest))

    def suggest(trial):
        point = {}
        for name, bounds in SPACE.items():
            if len(bounds) == 3:
                point[name] = trial.suggest_float(name, bounds[0], bounds[1], step=bounds[2])
            else:
                point[name] = trial.suggest_int(name, bounds[0], bounds[1])
        return point

    def objective(trial):
        changed = with_point(devices, suggest(trial))
        checks, _ = evaluate(changed, design, device_fit, pelgrom)
        return score(checks, searched_area(changed), ceiling)

    study = optuna.create_study(sampler=optuna.samplers.TPESampler(seed=int(seed)))
    study.enqueue_trial(drawn_point(devices))
    study.optimize(objective, n_trials=int(trials))
    point = dict(study.best_trial.params)
    return point, with_point(devices, point)


def read_device_fit(path):
    """Return kiesa.fit.read_fit of path with each corner's threshold_v added."""
    import tomllib

    from kiesa.fit import read_fit

    fits = read_fit(path)
    table = tomllib.loads(Path(path).read_text())
    for device, corners in fits.items():
        for corner, values in corners.items():
            value = table[device][corner].get("threshold_v")
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise DesignError(f"{path}: {device}.{corner}.threshold_v is missing or not "
                                  "a positive number")
            values["threshold"] = float(value)
    return fits


def size_comparator(design, device_fit, mismatch_path="data/mismatch_fit.toml"):
    """Check the drawn devices against every bound and run the search.

    device_fit is read_device_fit of data/device_fit.toml. "missed" lists the
    bounds that the drawn devices miss.
    """
    devices = read_devices(design)
    pelgrom, source = read_pelgrom(design, mismatch_path)
    checks, figures = evaluate(devices, design, device_fit, pelgrom)
    point, chosen = search(devices, design, device_fit, pelgrom)
    chosen_checks, chosen_figures = evaluate(chosen, design, device_fit, pelgrom)
    return {"devices": devices, "checks": checks, "figures": figures, "pelgrom": pelgrom,
            "pelgrom_source": source, "point": point,
            "chosen": chosen, "chosen_checks": chosen_checks,
            "chosen_figures": chosen_figures,
            "trials": int(design_number(design, SECTION, "trials")),
            "seed": int(design_number(design, SECTION, "seed", positive=False)),
            "missed": [check.name for check in checks if not check.met]}


# Width of the label column of the printed tables
LABEL = 40


def device_text(device):
    return f"{device.units} x {device.w:g}/{device.l:g}"


def print_sizing(result):
    """Print each bound at the chosen point beside the drawn devices."""
    pelgrom = result["pelgrom"]
    print(f"comparator: threshold mismatch of one device {pelgrom[0] * 1e3:.3g} mV um (nfet) "
          f"and {pelgrom[1] * 1e3:.3g} mV um (pfet), from {result['pelgrom_source']}")
    print(f"comparator: Optuna search of {result['trials']} trials, seed {result['seed']}, "
          "least searched gate area that meets every bound")

    # Bounds
    print(f"{'bound':<11} {'limit':>14}  {'chosen':>9} {'met':<4} {'drawn':>9} {'met':<4} "
          "reason")
    for chosen, drawn in zip(result["chosen_checks"], result["checks"]):
        sense = ">=" if drawn.least else "<="
        limit = f"{sense} {drawn.limit:.4g} {drawn.unit}"
        print(f"{drawn.name:<11} {limit:>14}  {chosen.figure:>9.4g} "
              f"{'yes' if chosen.met else 'NO':<4} {drawn.figure:>9.4g} "
              f"{'yes' if drawn.met else 'NO':<4} {drawn.about}")

    # Figures behind the bounds
    rows = (("tail current, ss", "uA", "tail", 1e6),
            ("bias current, ss", "uA", "bias", 1e6),
            ("pair overdrive", "V", "overdrive", 1),
            ("gm of one pair side", "uA/V", "transconductance", 1e6),
            ("gain at decision 1", "", "gain_first", 1),
            ("gain at decision 10", "", "gain_last", 1),
            ("sigma of the pair", "mV", "sigma_pair", 1e3),
            ("sigma of the latch", "mV", "sigma_latch", 1e3),
            ("sigma of o1", "mV", "sigma_first", 1e3),
            ("sigma of o10", "mV", "sigma_last", 1e3),
            ("sigma of o1 - o10", "mV", "difference", 1e3),
            ("integration, VDD/2", "ns", "integration_first", 1e9),
            ("integration, last", "ns", "integration_last", 1e9),
            ("latch current", "uA", "latch_current", 1e6),
            ("regeneration tau", "ns", "tau", 1e9),
            ("decision, VDD/2", "ns", "decision_first", 1e9),
            ("decision, last", "ns", "decision_last", 1e9),
            ("tail headroom, 125 C", "V", "headroom_hot", 1),
            ("tail current, -40 C", "uA", "tail_cold", 1e6),
            ("pair overdrive, -40 C", "V", "overdrive_cold", 1),
            ("tail Vdsat, -40 C", "V", "tail_saturation", 1),
            ("switch drop, -40 C", "V", "switch_drop", 1))
    chosen, drawn = result["chosen_figures"], result["figures"]
    print(f"{'figure':<{LABEL}} {'chosen':>9} {'drawn':>9}")
    for label, unit, name, scale in rows:
        print(f"{label + (f' ({unit})' if unit else ''):<{LABEL}} {chosen[name] * scale:>9.4g} "
              f"{drawn[name] * scale:>9.4g}")
    for case in drawn["currents"]:
        print(f"{'current ' + case + ' (uA)':<{LABEL}} {chosen['currents'][case] * 1e6:>9.4g} "
              f"{drawn['currents'][case] * 1e6:>9.4g}")

    # Devices
    print(f"{'device':<{LABEL}} {'chosen':>13} {'drawn':>13}")
    for name in ("input_p", "dummy", "release_p", "latch_pfet_p", "latch_nfet_p",
                 "tail_source"):
        label = name if name in ("dummy", "tail_source") else f"{name[:-2]}_p, _n"
        print(f"{label:<{LABEL}} {device_text(result['chosen'][name]):>13} "
              f"{device_text(result['devices'][name]):>13}")
    print(f"{'searched gate area (um2)':<{LABEL}} {searched_area(result['chosen']):>13.4g} "
          f"{searched_area(result['devices']):>13.4g}")

    # Equations
    print("equations of the bounds:")
    for name in PRINTED:
        print(f"  {name} = {sp.sstr(EQUATIONS[name])}")
