"""Carry bench of the extracted converter"""

import sys
from pathlib import Path

from kiesa.analysis.carry import (TRANSITIONS, against_input, carry_levels, conversions,
                                  corrected_input, deciding_decision, divergence,
                                  read_conversions)
from kiesa.analysis.sar import linearity, transition_levels
from kiesa.sim import bench_environment, run_ngspice
from kiesa.weights import GROUP_PINS, measure_weights

ROOT = Path.cwd()
LIBRARY = ROOT / "build" / "rtl" / "sar_logic.so"
LOGIC = ROOT / "benches" / "sar_logic.spice"

# Each input lies this far above the loop's level of its transition, so
# that the deciding decision is not taken at the loop's threshold itself
ABOVE_LSB = 0.25

# Conversions: the logic's first SAMPLE edge comes 2.5 ns after 250 ns. Each
# input holds from 150 ns before its conversion's track to 150 ns before the
# next one, after the last decision of its own conversion.
FIRST_NS = 250
PERIOD_NS = 1000
CHANGE_NS = 150
EDGE_NS = 10


def conversion_deck(header, netlist, vdd, inputs, name):
    """Deck of one conversion an input, with the SAR logic in d_cosim."""
    points_p, points_n = [], []
    for index, level in enumerate(inputs):
        start = 0 if index == 0 else FIRST_NS + index * PERIOD_NS - CHANGE_NS
        hold = FIRST_NS + (index + 1) * PERIOD_NS - CHANGE_NS
        for time in ((start + EDGE_NS) if index else 0, hold):
            points_p.append(f"{time}n {vdd / 2 + level / 2:.9g}")
            points_n.append(f"{time}n {vdd / 2 - level / 2:.9g}")
    stop = FIRST_NS + len(inputs) * PERIOD_NS
    pins = " ".join(GROUP_PINS)
    lines = ["carry bench: conversions of the extracted sar10 beside the major carries",
             f".include {header}", f".include {netlist}", f".include {LOGIC}",
             f"Vdd vdd 0 {vdd:g}",
             f"Vclock clock 0 pulse(0 {vdd:g} 0 100p 100p 31.15n 62.5n)",
             f"Vreset reset 0 pwl(0 {vdd:g} 200n {vdd:g} 200.1n 0)",
             "Vinp inp_source 0 pwl(" + " ".join(points_p) + ")",
             "Vinn inn_source 0 pwl(" + " ".join(points_n) + ")",
             "Rinp inp_source inp 50", "Rinn inn_source inn 50",
             f"Xlogic clock reset outp outn sample latch {pins} c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 "
             f"valid sar_logic vdd={vdd:g} library=\"{LIBRARY}\"",
             f"Xdut vdd 0 inp inn sample latch {pins} outp outn sar10",
             "Coutp outp 0 5f", "Coutn outn 0 5f",
             "Etopp topp 0 xdut.topp 0 1", "Etopn topn 0 xdut.topn 0 1",
             ".options klu", ".control", "set wr_vecnames", "set wr_singlescale",
             "set numdgt=10", f"tran 2n {stop}n",
             f"wrdata {name}.txt v(topp) v(topn) v(latch) v(valid) "
             + " ".join(f"v(c{bit})" for bit in range(9, -1, -1)),
             ".endc", ".end", ""]
    return "\n".join(lines)


def convert(folder, name, header, netlist, vdd, inputs):
    """Run one conversion an input and return the conversions."""
    path = folder / f"{name}.sp"
    path.write_text(conversion_deck(header, netlist, vdd, inputs, name))
    run_ngspice(path, folder)
    return conversions(read_conversions(folder / f"{name}.txt"), vdd, len(inputs))


def main():
    # Environment of the run
    run = bench_environment("carry.py", ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                         "SIGNOFF_NETLIST"))
    folder, header, netlist = run["SIGNOFF_DIR"], run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"]
    vdd = run["SIGNOFF_VDD"]
    if not LIBRARY.is_file():
        sys.exit(f"carry.py: {LIBRARY} is not built; run make rtl")

    try:
        # Weights of the extracted converter and the loop's levels
        weights = measure_weights(folder, header, netlist, vdd)
        levels = transition_levels(weights.p, weights.n, vdd)
        whole = linearity(levels)
        lsb = whole.lsb
        inputs = [float(levels[transition - 1]) + ABOVE_LSB * lsb for transition in TRANSITIONS]

        # One conversion near each transition's loop level
        print(f"* converting {ABOVE_LSB:g} LSB above {len(inputs)} loop levels, LSB "
              f"{lsb * 1e3:.4f} mV", flush=True)
        converted = convert(folder, "conversions", header, netlist, vdd, inputs)

        # Conversions that left their transition's path run again from a
        # corrected input
        again = [index for index, (transition, conversion) in
                 enumerate(zip(TRANSITIONS, converted))
                 if divergence(transition, conversion.code) is not None]
        if again:
            for index in again:
                transition, conversion = TRANSITIONS[index], converted[index]
                decision = divergence(transition, conversion.code)
                how = ("against its residue of" if against_input(transition, conversion)
                       else "on a residue of")
                print(f"* transition {transition}: code {conversion.code} left the path at "
                      f"decision {decision + 1}, {how} "
                      f"{conversion.residues[decision] / lsb:+.3f} LSB", flush=True)
                inputs[index] = corrected_input(TRANSITIONS[index], inputs[index],
                                                converted[index], weights.p, weights.n, vdd,
                                                ABOVE_LSB * lsb)
            print(f"* converting {len(again)} corrected inputs", flush=True)
            repeated = convert(folder, "corrected", header, netlist, vdd,
                               [inputs[index] for index in again])
            for index, conversion in zip(again, repeated):
                converted[index] = conversion
        result = carry_levels(TRANSITIONS, inputs, converted, levels, lsb)
        figures = result.figures()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"carry.py: {error}")

    # Levels and widths, as notes
    codes = dict(zip(TRANSITIONS, converted))
    for transition, level, loop, difference in zip(result.transitions, result.transistor,
                                                   result.loop, result.differences_lsb):
        print(f"* transition {transition}: decision {deciding_decision(transition) + 1}, "
              f"code {codes[transition].code}, level {level * 1e3:+.4f} mV, loop "
              f"{loop * 1e3:+.4f} mV, difference {difference:+.4f} LSB")
    for transition in TRANSITIONS:
        if transition not in result.transitions:
            conversion = codes[transition]
            decision = divergence(transition, conversion.code)
            print(f"* transition {transition}: not located, code {conversion.code} left the "
                  f"path at decision {decision + 1} on a residue of "
                  f"{conversion.residues[decision] / lsb:+.3f} LSB")
    for code, width in result.widths().items():
        print(f"* code {code}: width {width:.4f} LSB")

    # The loop over every code with these weights, as notes
    print(f"* loop over every code with these weights: DNL {whole.dnl_min_lsb:+.4f} to "
          f"{whole.dnl_max_lsb:+.4f} LSB, INL {whole.inl_min_lsb:+.4f} to "
          f"{whole.inl_max_lsb:+.4f} LSB, missing codes: "
          f"{' '.join(map(str, whole.missing_codes)) or 'none'}")

    # Figures
    for name, value in figures.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
