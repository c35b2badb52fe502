"""Noise bench of the comparator"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

from kiesa.analysis.noise import (current_amplitude, decisions_from_trace, device_probe,
                                  find_roles, fit_s_curve, integrating_stage_noise,
                                  read_columns, read_devices, window_mean, worse)
from kiesa.comparator import CONNECTIONS, NOISY
from kiesa.sim import run_ngspice as run_deck_file

CELL = "sar10_comp"

# Decisions whose common mode the bench sets, VDD (1 - 2^-k)
DECISIONS = (1, 10)

# LATCH rises at 2 ns, period 50 ns, high for 25 ns. The extracted comparator
# takes about 17 ns to resolve 0.5 LSB at ss, 2.5 V, 125 C, and longer for the
# inputs nearest the threshold, so the plan's 10 ns phase would cut them off.
FIRST_EDGE_S = 2e-9
PERIOD_S = 50e-9
HIGH_S = PERIOD_S / 2

# Decisions dropped at the start of each S-curve level. The first starts from
# the operating point with LATCH low, where TAIL sits higher than in the clocked
# steady state, and integrates late.
WARM_UP = 1

# Step of the injected white noise, which sets its band to about 1 / (2 x 200 ps),
# 2.5 GHz, far above the 30 to 125 MHz of an integration of 4 to 16 ns. Each
# step is a breakpoint of the transient, so a 100 ps step cost twice the time
# for the same noise within that band.
NOISE_STEP_S = 200e-12

# Grid of the S-curve's written outputs
SAMPLE_STEP_S = 0.5e-9

# Threshold search: 16 halving steps from 16 mV, started 8 uV off zero
SEARCH_STEPS = 16
SEARCH_FIRST_STEP_V = 16e-3
SEARCH_START_V = 8e-6

# Grid of the noiseless decision that gives gm
DECISION_STEP_S = 20e-12

# Input of that decision above the threshold, in LSB
GM_INPUT_LSB = 0.5

# S-curve levels about the threshold, in units of the level spread
LEVEL_SPAN = (-2, -1, 0, 1, 2)

# The level spread is this multiple of the pair's own noise by hand
GUESS_MULTIPLE = 1.5

# The two pair devices, whose noise the hand calculation covers
PAIR = ("input_p", "input_n")

# Comparator, clock and output load, inputs about the common mode
STIMULUS = """\
Vdd vdd 0 {vdd}
Vlatch latch 0 pulse(0 {vdd} %(first)g 100p 100p %(high)g %(period)g)
Xdut vdd 0 inp inn latch outp outn %(cell)s
Coutp outp 0 5f
Coutn outn 0 5f
"""

# Inputs of the S-curve, an optional noise voltage in series with INP
FIXED_INPUTS = """\
Vinp inp_clean 0 {%(common)g + vin / 2}
Vinn inn 0 {%(common)g - vin / 2}
"""

# Binary search: late in each high phase a window moves NEXT against the
# decision by a halving step, and a window in the low phase copies NEXT
# to SERVO. After the search, NUDGE lifts the input for one more decision.
SERVO = """\
Vdecide decide 0 pulse(0 1 %(decide)g 10p 10p 990p %(period)g)
Vcopy copy 0 pulse(0 1 %(copy)g 10p 10p 990p %(period)g)
Cnext next 0 1
Bnext 0 next I = v(decide) * (v(servo) + %(step)g * pow(0.5, floor((time - %(first)g) / %(period)g)) * (v(outn) - v(outp)) / {vdd} - v(next)) / 20p
Cservo servo 0 1
Bservo 0 servo I = v(copy) * (v(next) - v(servo)) / 20p
Vnudge nudge 0 pwl(0 0 %(nudge)g 0 %(nudged)g %(input)g)
Binp inp 0 V = %(common)g + (v(servo) + v(nudge)) / 2
Binn inn 0 V = %(common)g - (v(servo) + v(nudge)) / 2
.ic v(servo)=%(start)g v(next)=%(start)g
"""


def run_ngspice(deck, folder, name):
    """Write one deck into folder and run it in batch ngspice, failing on any error."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    run_deck_file(path, folder)


def stimulus(cell=CELL):
    return STIMULUS % {"first": FIRST_EDGE_S, "high": HIGH_S - 100e-12, "period": PERIOD_S,
                       "cell": cell}


def decision_deck(header, netlist, common, decision, input_v, probes):
    """Deck of the threshold search and one noiseless decision above the threshold."""
    last = FIRST_EDGE_S + SEARCH_STEPS * PERIOD_S
    servo = SERVO % {"decide": FIRST_EDGE_S + HIGH_S - 1.2e-9,
                     "copy": FIRST_EDGE_S + PERIOD_S - 6e-9, "period": PERIOD_S,
                     "step": SEARCH_FIRST_STEP_V, "first": FIRST_EDGE_S,
                     "nudge": last - 4e-9, "nudged": last - 3e-9, "input": input_v,
                     "common": common, "start": SEARCH_START_V}
    columns = ["v(servo)", "v(outp)", "v(outn)", "v(latch)", "v(xdut.dip)", "v(xdut.din)"] \
        + probes
    return "\n".join([
        f"noise bench: threshold and noiseless decision {decision}",
        f".include {header}", f".include {netlist}", stimulus(), servo, ".control",
        "set wr_singlescale", "set wr_vecnames", "save " + " ".join(columns),
        f"tran {DECISION_STEP_S:g} {last + HIGH_S:g} {last - 1e-9:g}",
        f"wrdata decision_{decision}.txt " + " ".join(columns), ".endc", ".end", ""]), columns


def measure_decision(folder, header, netlist, devices, tail, vdd, common, decision):
    """Find the threshold and run one noiseless decision GM_INPUT_LSB above it.

    Returns the threshold, the mean gm of each device from the LATCH edge to
    the decision, one pair side's mean gm over the integration, the
    integration time, the decision time and the headroom of the tail source.
    The decision falls when OUTP - OUTN reaches VDD/2, and the integration
    ends when the mean of DIP and DIN has fallen to VDD/2. The headroom is
    the least Vds less Vdsat of a tail source unit over the first half of
    the integration.
    """
    probes = [device_probe(device, "gm") for device in devices]
    margins = [(device_probe(device, "vds"), device_probe(device, "vdsat")) for device in tail]
    deck, columns = decision_deck(header, netlist, common, decision, GM_INPUT_LSB * vdd / 512,
                                  probes + [probe for pair in margins for probe in pair])
    run_ngspice(deck, folder, f"decision_{decision}")
    trace = read_columns(folder / f"decision_{decision}.txt", ["time"] + columns)
    time = trace["time"]

    # Threshold from the search, held through the last decision
    servo = trace["v(servo)"]
    threshold = float(servo[-1])
    last_step = SEARCH_FIRST_STEP_V * 0.5 ** (SEARCH_STEPS - 1)
    reach = SEARCH_START_V + sum(SEARCH_FIRST_STEP_V * 0.5 ** step
                                 for step in range(SEARCH_STEPS))
    if numpy.ptp(servo) > 1e-9 or abs(threshold) > reach - last_step / 2:
        raise RuntimeError(f"the threshold search of decision {decision} ended at "
                           f"{threshold * 1e3:.3f} mV, outside its +/-{reach * 1e3:.1f} mV "
                           "or still moving")

    # Decision and integration times from the last LATCH edge
    edge = FIRST_EDGE_S + SEARCH_STEPS * PERIOD_S
    start = edge + 50e-12
    difference = trace["v(outp)"] - trace["v(outn)"]
    decided = numpy.flatnonzero((time > start) & (numpy.abs(difference) > vdd / 2))
    if not decided.size:
        raise RuntimeError(f"decision {decision} did not resolve within the high phase")
    if difference[decided[0]] < 0:
        raise RuntimeError(f"decision {decision} went low for an input above its threshold")
    end = float(time[decided[0]])
    middle = (trace["v(xdut.dip)"] + trace["v(xdut.din)"]) / 2
    fallen = numpy.flatnonzero((time > start) & (middle < vdd / 2))
    if not fallen.size:
        raise RuntimeError(f"DIP and DIN never fell to VDD/2 at decision {decision}")
    integrated = float(time[fallen[0]])

    # Mean gm of each device over the decision
    gms = {}
    for device, probe in zip(devices, probes):
        gm = window_mean(time, trace[probe], start, end)
        if not (math.isfinite(gm) and gm >= 0):
            raise RuntimeError(f"device {device.name} has a mean gm of {gm}")
        gms[device.name] = gm

    # One pair side's mean gm over the integration
    pair_gm = sum(window_mean(time, trace[probe], start, integrated)
                  for device, probe in zip(devices, probes) if device.role in PAIR) / 2

    # Least tail source headroom early in the integration
    early = (time >= start) & (time <= (start + integrated) / 2)
    headroom = min(float(numpy.min(numpy.abs(trace[vds][early]) - numpy.abs(trace[vdsat][early])))
                   for vds, vdsat in margins)
    return threshold, gms, pair_gm, integrated - start, end - start, headroom


def noisy_netlist(netlist_text, cell, amplitudes, devices):
    """Return the netlist with a random current across each noisy device.

    trrandom rather than trnoise, because ngspice seeds trnoise from its
    process number and no seed option repeats it.
    """
    by_name = {device.name: device for device in devices}
    lines = netlist_text.splitlines()
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif inside and words[:1] and words[0].lower() == ".ends":
            sources = [f"Inoise_{name} {by_name[name].drain} {by_name[name].source} "
                       f"trrandom(2 {NOISE_STEP_S:g} 0 {amplitude:.6g} 0)"
                       for name, amplitude in amplitudes.items()]
            return "\n".join(lines[:index] + ["* injected channel noise"] + sources
                             + lines[index:]) + "\n"
    raise ValueError(f"the netlist has no .subckt {cell} with its .ends")


def s_curve_deck(header, netlist, common, levels, decisions, name, input_noise="", seed=None):
    """Deck of one transient of decisions at each level, a wrdata file each.

    ngspice restarts its random sequence from the header's seed at each
    reset, so every level would see the same noise draws. A seed gives level
    k the draws of seed + k.
    """
    stop = FIRST_EDGE_S + (decisions + WARM_UP) * PERIOD_S
    inputs = FIXED_INPUTS % {"common": common}
    inputs += input_noise or "Vnoise inp inp_clean 0\n"
    body = [f"noise bench: S-curve {name}", f".include {header}", f".include {netlist}",
            ".param vin=0", stimulus(), inputs, ".control", "set wr_singlescale",
            "set wr_vecnames", "save v(outp) v(outn) v(latch)"]
    for index, level in enumerate(levels):
        body += [f"alterparam vin={level:.9g}", "reset"]
        if seed is not None:
            body.append(f"setseed {seed + index}")
        body += [
                 f"tran {SAMPLE_STEP_S:g} {stop:g}", "linearize v(outp) v(outn) v(latch)",
                 f"wrdata {name}_{index}.txt v(outp) v(outn) v(latch)"]
    return "\n".join(body + [".endc", ".end", ""])


def s_curve(folder, header, netlist, common, levels, decisions, vdd, name, input_noise="",
            seed=None):
    """Run the S-curve and return the number of OUTP-high decisions at each level."""
    run_ngspice(s_curve_deck(header, netlist, common, levels, decisions, name, input_noise,
                             seed), folder, name)
    highs = []
    for index in range(len(levels)):
        trace = read_columns(folder / f"{name}_{index}.txt",
                             ["time", "v(outp)", "v(outn)", "v(latch)"])
        kept = trace["time"] > FIRST_EDGE_S + WARM_UP * PERIOD_S - HIGH_S / 2
        found = decisions_from_trace(*(trace[column][kept] for column in
                                       ("time", "v(outp)", "v(outn)", "v(latch)")), vdd)
        if len(found) != decisions:
            raise RuntimeError(f"level {index} of {name} holds {len(found)} decisions, "
                               f"not {decisions}")
        highs.append(sum(found))
    return highs


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the comparator's input noise.")
    parser.add_argument("--decisions", type=int, default=100, help="decisions a level")
    parser.add_argument("--devices", choices=("all", "pair"), default="all",
                        help="inject every pair and latch device, or the input pair alone")
    parser.add_argument("--gamma", type=float, default=1.0, help="excess noise factor")
    parser.add_argument("--common-modes", type=int, nargs="+", default=list(DECISIONS),
                        metavar="DECISION", help="decisions whose common mode is run")
    args = parser.parse_args(argv)

    # Environment of the run
    names = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"noise.py: {' and '.join(missing)} must be set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        # Take seed 1, that of the nominal header, where signoff sets none
        sample = int(os.environ.get("SIGNOFF_SEED") or "1")
    except ValueError:
        sys.exit(f"noise.py: SIGNOFF_VDD and SIGNOFF_TEMP must be numbers, SIGNOFF_SEED "
                 f"{os.environ.get('SIGNOFF_SEED')!r} a whole number")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    lsb = vdd / 512

    try:
        # Devices that carry injected noise, by role
        text = netlist.read_text(errors="replace")
        devices = read_devices(text, CELL)
        roles = find_roles(devices, CONNECTIONS, NOISY + ("tail_source",))
        chosen = PAIR if args.devices == "pair" else NOISY
        noisy = [device.with_role(role) for role in chosen for device in roles[role]]
        print(f"* {len(noisy)} noisy devices of {len(devices)}, gamma {args.gamma:g}, "
              f"LSB {lsb * 1e3:.4f} mV", flush=True)

        figures = {}
        for decision in args.common_modes:
            common = vdd * (1 - 2.0 ** -decision)

            # Threshold and noiseless decision
            threshold, gms, pair_gm, integration, decided, headroom = measure_decision(
                folder, header, netlist, noisy, roles["tail_source"], vdd, common, decision)
            hand = integrating_stage_noise(pair_gm, integration, temperature, args.gamma)
            print(f"* decision {decision}: common mode {common:.4f} V, threshold "
                  f"{threshold * 1e6:.1f} uV, decided in {decided * 1e9:.2f} ns, integration "
                  f"{integration * 1e9:.2f} ns, gm of one pair side {pair_gm * 1e6:.2f} uA/V "
                  "over it", flush=True)
            for device in noisy:
                print(f"*   {device.role} {device.name} {device.drain} {device.gate} "
                      f"{device.source} gm {gms[device.name] * 1e6:.2f} uA/V", flush=True)

            # Noisy netlist and S-curve about the threshold
            amplitudes = {device.name: current_amplitude(gms[device.name], temperature,
                                                         args.gamma, NOISE_STEP_S)
                          for device in noisy}
            noisy_path = folder / f"noisy_{decision}.spice"
            noisy_path.write_text(noisy_netlist(text, CELL, amplitudes, noisy))
            spread = GUESS_MULTIPLE * hand
            levels = [threshold + span * spread for span in LEVEL_SPAN]
            highs = s_curve(folder, header, noisy_path, common, levels, args.decisions, vdd,
                            f"scurve_{decision}", seed=1000 * sample + 100 * decision)
            fit = fit_s_curve(levels, highs, [args.decisions] * len(levels))
            print("* levels uV " + " ".join(f"{level * 1e6:.1f}" for level in levels)
                  + ", OUTP high " + " ".join(map(str, highs)), flush=True)
            print(f"* fit: mean {fit.mean_v * 1e6:.2f} uV, sigma {fit.sigma_v * 1e6:.2f} uV; "
                  f"hand calculation of the pair alone {hand * 1e6:.2f} uV", flush=True)
            figures[f"noise_d{decision}_lsb"] = fit.sigma_v / lsb
            figures[f"hand_d{decision}_lsb"] = hand / lsb
            figures[f"decision_d{decision}_ns"] = decided * 1e9
            figures[f"tail_headroom_d{decision}_v"] = headroom
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"noise.py: {error}")

    # Figures, the worse common mode counting
    name, value = worse({key: number for key, number in figures.items()
                         if key.startswith("noise_")})
    for key, number in figures.items():
        print(f"{key} = {number:.6f}")
    print(f"* worse: {name}")
    print(f"input_noise_lsb = {value:.6f}")


if __name__ == "__main__":
    main()
