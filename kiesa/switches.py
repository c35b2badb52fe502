"""Switch library build"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from kiesa.contacts import Series, finger_terminals, magic_resistances, series
from kiesa.corners import switch_corners
from kiesa.fit import read_fit
from kiesa.layout.finger import finger_tcl, plan_finger
from kiesa.layout.cut_waffle import (STYLE as CUT_WAFFLE, cut_waffle_tcl, plan_cut_waffle,
                                     size_cut_waffle)
from kiesa.layout.cut_waffle import extracted_size as cut_extracted_size
from kiesa.layout.waffle import (STYLES as LINE_WAFFLE_STYLES, effective_ratio, extracted_size,
                                 plan_waffle, size_waffle, waffle_tcl)
from kiesa.netlist import ENVIRONMENT, finger_schematic, waffle_schematic
from kiesa.ron import (finger_kprime, on_resistance, required_ratio, size_finger,
                       worst_corner)
from kiesa.rules import read_rules

GENERATOR = "kiesa build switches"
DEVICES = {"nfet": "nfet_g5v0d10v5", "pfet": "pfet_g5v0d10v5"}
WAFFLE_STYLES = LINE_WAFFLE_STYLES + (CUT_WAFFLE,)
STYLES = ("finger",) + WAFFLE_STYLES


@dataclass(frozen=True)
class Switch:
    name: str
    device: str
    style: str
    target_ohm: float
    worst_corner: str
    finger_width_nm: int
    finger_count: int
    length_nm: int
    area_um2: float
    predicted_ohm: dict
    channel_ohm: dict
    source_series: Series
    drain_series: Series

    @property
    def w_over_l(self):
        return self.finger_count * self.finger_width_nm / self.length_nm


@dataclass(frozen=True)
class WaffleSwitch:
    name: str
    device: str
    style: str
    target_ohm: float
    worst_corner: str
    horizontal_lines: int
    vertical_lines: int
    w_over_l_effective: float
    w_over_l_extracted: float
    area_um2: float
    predicted_ohm: dict
    channel_ohm: dict
    source_series: Series
    drain_series: Series

    @property
    def w_over_l(self):
        return self.w_over_l_effective


def switch_name(device, style, target_ohm):
    """Name a switch for what it is, such as sw_nfet_finger_r400."""
    return f"sw_{device}_{style}_r{target_ohm:g}"


def read_design(path):
    """Read the switch targets, refusing missing or non-numeric values."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no switch design file at {path}")
    table = tomllib.loads(path.read_text())
    sizing = table.get("sizing", {})
    for key in ("design_margin_pct", "finger_width_min_um", "finger_width_max_um"):
        value = sizing.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: [sizing] {key} is missing or not a number")
    switches = table.get("switch", [])
    if not switches:
        raise ValueError(f"{path} lists no switch")
    for entry in switches:
        if entry.get("device") not in DEVICES:
            raise ValueError(f"{path}: switch {entry} has no known device")
        if entry.get("style") not in STYLES:
            raise ValueError(f"{path}: switch {entry} has style {entry.get('style')!r}, "
                             f"not one of {STYLES}")
        if entry["style"] in WAFFLE_STYLES:
            lines_max = sizing.get("waffle_lines_max")
            if isinstance(lines_max, bool) or not isinstance(lines_max, int) or lines_max < 1:
                raise ValueError(f"{path}: [sizing] waffle_lines_max is missing or not a "
                                 "positive whole number")
        target = entry.get("target_ohm")
        if isinstance(target, bool) or not isinstance(target, (int, float)) or target <= 0:
            raise ValueError(f"{path}: switch {entry} has no positive target_ohm")
    return sizing, switches


def size_switch(entry, sizing, rules, fit, corners):
    """Size one switch for its target at the worst corner."""
    if entry["style"] == CUT_WAFFLE:
        return size_cut_waffle_switch(entry, sizing, rules, fit, corners)
    if entry["style"] in WAFFLE_STYLES:
        return size_waffle_switch(entry, sizing, rules, fit, corners)
    return size_finger_switch(entry, sizing, rules, fit, corners)


def opening_terminals(plan):
    """Source and drain resistance of a waffle array, one contact and one mcon an opening.

    The metal1 pads and lines that join the openings are left out, so this
    counts the cuts alone.
    """
    counts = {"S": 0, "D": 0}
    for column in plan.columns:
        for row in plan.rows:
            counts[plan.terminal(column, row)] += 1
    return tuple(series(contact=1 / counts[terminal], mcon=1 / counts[terminal])
                 for terminal in ("S", "D"))


def size_waffle_switch(entry, sizing, rules, fit, corners):
    """Size one waffle switch by Kiesa's (W/L)eff of the drawn array, contacts counted.

    The waffle's channels face diffusion on both sides and touch field only
    at the line ends, so it takes the reference finger's k' with no
    narrow-width correction.
    """
    device, style = entry["device"], entry["style"]
    device_fit = fit[DEVICES[device]]
    goal = entry["target_ohm"] * (1 - sizing["design_margin_pct"] / 100)
    resistances = corner_resistances(device, corners)

    # Array for a W/L
    def plan(horizontal, vertical):
        return plan_waffle(rules, device, style, horizontal, vertical)

    def array_for(need):
        size = size_waffle(need, lambda h, v: effective_ratio(plan(h, v)),
                           lambda h, v: plan(h, v).area_um2, sizing["waffle_lines_max"])
        chosen = plan(size.horizontal_lines, size.vertical_lines)
        channel = {c.name: on_resistance(finger_kprime(device_fit[c.name]),
                                         device_fit[c.name]["vt"], c.vdd, size.w_over_l)
                   for c in corners}
        source, drain = opening_terminals(chosen)
        return size, chosen, channel, source, drain, predict(channel, source, drain,
                                                              resistances)

    # Raise the W/L until the contacts are paid for
    corner = worst_corner(device_fit, corners)
    need = required_ratio(device_fit, corner, goal)
    for attempt in range(20):
        size, chosen, channel, source, drain, predicted = array_for(need)
        worst = max(predicted.values())
        if worst <= goal:
            break
        need *= worst / goal * 1.001
    else:
        raise ValueError(f"no waffle array reaches {goal:.4g} ohm with its contacts")

    corner = max(corners, key=lambda c: predicted[c.name])
    return WaffleSwitch(switch_name(device, style, entry["target_ohm"]), device, style,
                        float(entry["target_ohm"]), corner.name, size.horizontal_lines,
                        size.vertical_lines, size.w_over_l,
                        extracted_size(chosen).w_over_l, size.area_um2, predicted,
                        channel, source, drain)


def corner_resistances(device, corners):
    """Contact and sheet resistances of a device at each corner's resistance corner."""
    return {corner.name: magic_resistances(device, corner.res) for corner in corners}


def predict(channel_ohm, source, drain, resistances):
    """Predicted Ron at each corner, the channel with both terminals in series."""
    return {name: channel + source.value(resistances[name]) + drain.value(resistances[name])
            for name, channel in channel_ohm.items()}


def finger_channel(device_fit, corners, finger_nm, count, length_nm):
    """Channel Ron of a finger switch at each corner."""
    finger_um = finger_nm / 1000
    w_over_l = count * finger_nm / length_nm
    return {c.name: on_resistance(finger_kprime(device_fit[c.name], finger_um),
                                  device_fit[c.name]["vt"], c.vdd, w_over_l)
            for c in corners}


def finger_prediction(rules, device, device_fit, corners, resistances, finger_nm, count):
    """Channel, terminals and total Ron of one finger switch at each corner."""
    plan = plan_finger(rules, device, finger_nm, count)
    source, drain = finger_terminals(rules, plan)
    channel = finger_channel(device_fit, corners, finger_nm, count, rules.nm("d1"))
    return channel, source, drain, predict(channel, source, drain, resistances)


def size_finger_switch(entry, sizing, rules, fit, corners):
    """Size one finger switch for its target at the worst corner, contacts counted."""
    device = entry["device"]
    device_fit = fit[DEVICES[device]]
    goal = entry["target_ohm"] * (1 - sizing["design_margin_pct"] / 100)
    length_nm = rules.nm("d1")
    resistances = corner_resistances(device, corners)

    # Largest Ron over the corners
    def ron_of(finger_nm, count):
        return max(finger_prediction(rules, device, device_fit, corners, resistances,
                                     finger_nm, count)[3].values())

    # Smallest drawn area
    low = round(sizing["finger_width_min_um"] * 1000)
    high = round(sizing["finger_width_max_um"] * 1000)
    size = size_finger(ron_of, goal,
                       lambda finger, count: plan_finger(rules, device, finger, count).area_um2,
                       (low, high))

    # Prediction at every corner
    channel, source, drain, predicted = finger_prediction(
        rules, device, device_fit, corners, resistances, size.finger_width_nm,
        size.finger_count)
    corner = max(corners, key=lambda c: predicted[c.name])
    return Switch(switch_name(device, entry["style"], entry["target_ohm"]), device,
                  entry["style"], float(entry["target_ohm"]), corner.name,
                  size.finger_width_nm, size.finger_count, length_nm, size.area_um2, predicted,
                  channel, source, drain)


def predictions_text(switches):
    """Return the predictions file that the ron bench reads."""
    lines = [f"# Generated by {GENERATOR}; do not edit", ""]
    for switch in switches:
        lines += [
            f"[{switch.name}]",
            f'device = "{DEVICES[switch.device]}"',
            f'style = "{switch.style}"',
            f"target_ohm = {switch.target_ohm:g}",
            f'worst_corner = "{switch.worst_corner}"',
        ]
        if switch.style in WAFFLE_STYLES:
            lines += [
                f"horizontal_lines = {switch.horizontal_lines}",
                f"vertical_lines = {switch.vertical_lines}",
                f"w_over_l_effective = {switch.w_over_l_effective:.6g}",
                f"w_over_l_extracted = {switch.w_over_l_extracted:.6g}",
            ]
        else:
            lines += [
                f"finger_width_um = {switch.finger_width_nm / 1000:g}",
                f"finger_count = {switch.finger_count}",
            ]
        lines += [
            f"w_over_l = {switch.w_over_l:.6g}",
            f"area_um2 = {switch.area_um2:.6g}",
            f"[{switch.name}.predicted_ohm]",
        ]
        lines += [f"{corner} = {value:.6g}" for corner, value in switch.predicted_ohm.items()]
        lines.append(f"[{switch.name}.channel_ohm]")
        lines += [f"{corner} = {value:.6g}" for corner, value in switch.channel_ohm.items()]
        lines.append("")
    return "\n".join(lines)


def write_waffle_views(root, rules, switch):
    """Write the schematic and Magic Tcl of one waffle switch."""
    plan = plan_waffle(rules, switch.device, switch.style, switch.horizontal_lines,
                       switch.vertical_lines)
    extracted = extracted_size(plan)
    print(f"{switch.name}: {switch.horizontal_lines} x {switch.vertical_lines} lines, "
          f"(W/L)eff {switch.w_over_l_effective:.1f}, extracted W/L "
          f"{switch.w_over_l_extracted:.1f}, {switch.area_um2:.1f} um2, "
          f"worst corner {switch.worst_corner}")
    (root / "cells" / f"{switch.name}.spice").write_text(waffle_schematic(
        switch.name, switch.device, switch.style, switch.horizontal_lines,
        switch.vertical_lines, extracted, switch.w_over_l_effective, switch.target_ohm,
        switch.worst_corner, GENERATOR))
    (root / "layout" / f"{switch.name}.tcl").write_text(
        waffle_tcl(rules, switch.name, plan, f"build/gds/{switch.name}.gds"))


@dataclass(frozen=True)
class CutWaffleSwitch:
    name: str
    device: str
    style: str
    target_ohm: float
    worst_corner: str
    horizontal_lines: int
    vertical_lines: int
    arm_width_nm: int
    arm_count: int
    w_over_l_effective: float
    w_over_l_extracted: float
    area_um2: float
    predicted_ohm: dict
    channel_ohm: dict
    source_series: Series
    drain_series: Series

    @property
    def w_over_l(self):
        return self.w_over_l_effective


def cut_waffle_prediction(plan, device_fit, corners, resistances):
    """Channel, terminals and total Ron of one cut waffle array at each corner.

    Every arm is a plain channel as narrow as the arm width, so k' takes the
    device fit's width correction there.
    """
    arm_um = plan.arm_width / 1000
    channel = {c.name: on_resistance(finger_kprime(device_fit[c.name], arm_um),
                                     device_fit[c.name]["vt"], c.vdd, plan.w_over_l)
               for c in corners}
    source, drain = opening_terminals(plan.grid)
    return channel, source, drain, predict(channel, source, drain, resistances)


def size_cut_waffle_switch(entry, sizing, rules, fit, corners):
    """Size one cut waffle switch in the smallest area whose Ron meets the goal."""
    device = entry["device"]
    device_fit = fit[DEVICES[device]]
    goal = entry["target_ohm"] * (1 - sizing["design_margin_pct"] / 100)
    resistances = corner_resistances(device, corners)

    # Largest Ron over the corners, contacts counted
    def plan(horizontal, vertical):
        return plan_cut_waffle(rules, device, horizontal, vertical)

    def ron_of(horizontal, vertical):
        prediction = cut_waffle_prediction(plan(horizontal, vertical), device_fit, corners,
                                           resistances)
        return max(prediction[3].values())

    # Smallest drawn area
    size = size_cut_waffle(ron_of, goal, lambda h, v: plan(h, v).area_um2,
                           sizing["waffle_lines_max"],
                           fits=lambda h, v: plan(h, v).within_tap_reach)

    # Prediction at every corner
    chosen = plan(size.horizontal_lines, size.vertical_lines)
    channel, source, drain, predicted = cut_waffle_prediction(chosen, device_fit, corners,
                                                              resistances)
    corner = max(corners, key=lambda c: predicted[c.name])
    return CutWaffleSwitch(switch_name(device, CUT_WAFFLE, entry["target_ohm"]), device,
                           CUT_WAFFLE, float(entry["target_ohm"]), corner.name,
                           size.horizontal_lines, size.vertical_lines, chosen.arm_width,
                           chosen.arm_count, chosen.w_over_l,
                           cut_extracted_size(chosen).w_over_l, size.area_um2, predicted,
                           channel, source, drain)


def write_cut_waffle_views(root, rules, switch):
    """Write the schematic and Magic Tcl of one cut waffle switch."""
    plan = plan_cut_waffle(rules, switch.device, switch.horizontal_lines,
                           switch.vertical_lines)
    print(f"{switch.name}: {switch.horizontal_lines} x {switch.vertical_lines} lines, "
          f"{switch.arm_count} arms of {switch.arm_width_nm / 1000:g} um, "
          f"W/L {switch.w_over_l:.1f}, {switch.area_um2:.1f} um2, "
          f"worst corner {switch.worst_corner}")
    (root / "cells" / f"{switch.name}.spice").write_text(waffle_schematic(
        switch.name, switch.device, switch.style, switch.horizontal_lines,
        switch.vertical_lines, cut_extracted_size(plan), switch.w_over_l_effective,
        switch.target_ohm, switch.worst_corner, GENERATOR))
    (root / "layout" / f"{switch.name}.tcl").write_text(
        cut_waffle_tcl(rules, switch.name, plan, f"build/gds/{switch.name}.gds"))


def build_switches(root="."):
    """Size every switch of the design and write its views."""
    root = Path(root)
    sizing, entries = read_design(root / "design" / "switches.toml")
    rules = read_rules(root / "rules" / "sky130_g5v0d10v5.toml")
    fit = read_fit(root / "data" / "device_fit.toml")
    corners = switch_corners(root)

    switches = []
    for entry in entries:
        switch = size_switch(entry, sizing, rules, fit, corners)
        switches.append(switch)
        if switch.style == CUT_WAFFLE:
            write_cut_waffle_views(root, rules, switch)
            continue
        if switch.style in WAFFLE_STYLES:
            write_waffle_views(root, rules, switch)
            continue
        print(f"{switch.name}: {switch.finger_count} x {switch.finger_width_nm / 1000:g} um, "
              f"W/L {switch.w_over_l:.1f}, {switch.area_um2:.1f} um2, "
              f"worst corner {switch.worst_corner}")

        # Schematic and layout
        plan = plan_finger(rules, switch.device, switch.finger_width_nm, switch.finger_count)
        (root / "cells" / f"{switch.name}.spice").write_text(finger_schematic(
            switch.name, switch.device, switch.finger_width_nm / 1000, switch.finger_count,
            switch.length_nm / 1000, switch.target_ohm, switch.worst_corner, GENERATOR))
        (root / "layout" / f"{switch.name}.tcl").write_text(
            finger_tcl(rules, switch.name, plan, f"build/gds/{switch.name}.gds"))

    # Predictions and one bench a style
    (root / "cells" / "switch_predictions.toml").write_text(predictions_text(switches))
    for style in STYLES:
        chosen = [switch for switch in switches if switch.style == style]
        if chosen:
            bench = ENVIRONMENT.get_template("ron_bench.sp.j2").render(
                generator=GENERATOR, style=style, switches=chosen, terminals=True)
            (root / "benches" / f"ron_{style}.sp").write_text(bench)

    # Finger bench on the wire resistance of the extraction alone
    chosen = [switch for switch in switches if switch.style == "finger"]
    if chosen:
        bench = ENVIRONMENT.get_template("ron_bench.sp.j2").render(
            generator=GENERATOR, style="finger", switches=chosen, terminals=False)
        (root / "benches" / "ron_finger_rc.sp").write_text(bench)
    return switches
