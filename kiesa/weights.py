"""Group weights of the extracted converter"""

from pathlib import Path

from kiesa.analysis.carry import mean_weights, single_step_weights
from kiesa.analysis.sar import BOTTOMS, read_plates
from kiesa.sim import run_ngspice

# Pins of sar10 after the inputs, in the order of its .subckt line
GROUP_PINS = [f"d{side}{group}" for side in "pn" for group in range(8, -1, -1)]

# Weights: both sides track VDD/2, SAMPLE falls, and from 300 ns each bottom
# plate in turn rises to VDD for 2.5 ns and falls again, forced at its
# labelled node, so that the top plates settle within each step through the
# drawn wiring alone. Each group's weight is thus taken from the held sample
# at mid-scale, as the first decisions of a conversion see it, and the top
# plates never leave 0 to VDD. The first side to step reads its MSB about
# 0.25 % above the second, because the comparator's input pair and tail
# follow the first top plate to rise, so the bench steps each side first
# once and takes the mean of the two runs.
WEIGHT_START_NS = 300
WEIGHT_STEP_NS = 5
WEIGHT_WIDTH_NS = 2.5

# Largest time step of the weights deck. The smallest group steps its top
# plate by 1 LSB, and with ngspice's default tolerances the DNL of the loop
# moves by up to 0.065 LSB between time steps of 0.05 ns, 0.1 ns and 0.5 ns
# at ss 2.5 V 125 C, where a reltol of 1e-5 took over ten minutes a run.
TSTEP_NS = 0.5


def step_order(first):
    """Index of each pin's step when the side first steps its groups first."""
    sides = ("p", "n") if first == "p" else ("n", "p")
    return {pin: sides.index(pin[1]) * 9 + (8 - int(pin[2])) for pin in GROUP_PINS}


def weights_deck(header, netlist, vdd, first, name, extra=()):
    """Deck that steps each group's bottom plate in turn, one side first, and writes both
    top plates. extra holds a bench's own elements on the top plates, which load them
    in the weights as in its own deck."""
    lines = ["group weights of the extracted sar10", f".include {header}",
             f".include {netlist}", f"Vdd vdd 0 {vdd:g}", f"Vinp inp 0 {vdd / 2:g}",
             f"Vinn inn 0 {vdd / 2:g}",
             f"Vsample sample 0 pwl(0 0 100n 0 100.1n {vdd:g} 256.25n {vdd:g} 256.35n 0)",
             "Xdut vdd 0 inp inn sample 0 " + " ".join("0" for _ in GROUP_PINS)
             + " outp outn sar10", "Coutp outp 0 5f", "Coutn outn 0 5f",
             "Etopp topp 0 xdut.topp 0 1", "Etopn topn 0 xdut.topn 0 1", *extra]
    order = step_order(first)
    for pin in GROUP_PINS:
        start = WEIGHT_START_NS + order[pin] * WEIGHT_STEP_NS
        bottom = "b" + pin[1:]
        end = start + WEIGHT_WIDTH_NS
        lines += [f"V{bottom} xdut.{bottom} 0 pwl(0 0 {start}n 0 {start + 0.01:g}n {vdd:g} "
                  f"{end:g}n {vdd:g} {end + 0.01:g}n 0)",
                  f"E{pin} {pin} 0 xdut.{bottom} 0 1"]
    stop = WEIGHT_START_NS + len(GROUP_PINS) * WEIGHT_STEP_NS
    lines += [".options klu", ".control", "set wr_vecnames",
              "set wr_singlescale", "set numdgt=10", f"tran {TSTEP_NS:g}n {stop}n",
              f"wrdata {name}.txt v(topp) v(topn) " + " ".join(f"v({pin})" for pin in GROUP_PINS),
              ".endc", ".end", ""]
    return "\n".join(lines)


def measure_weights(folder, header, netlist, vdd, extra=()):
    """Group weights of the extracted sar10 at one corner, the mean of both step orders."""
    folder = Path(folder)
    if tuple(BOTTOMS) != tuple(f"v({pin})" for pin in GROUP_PINS):
        raise ValueError("the weights deck's pins do not follow the loop's columns")
    both = []
    for first in ("p", "n"):
        name = f"weights_{first}"
        print(f"* group weights of the extracted sar10, side {first.upper()} first", flush=True)
        path = folder / f"{name}.sp"
        path.write_text(weights_deck(header, netlist, vdd, first, name, extra))
        run_ngspice(path, folder)
        order = step_order(first)
        starts = [(WEIGHT_START_NS + order[pin] * WEIGHT_STEP_NS) * 1e-9 for pin in GROUP_PINS]
        both.append(single_step_weights(read_plates(folder / f"{name}.txt"), vdd, starts,
                                        WEIGHT_WIDTH_NS * 1e-9))
    weights = mean_weights(both)
    print("* P " + " ".join(f"{weight:.7f}" for weight in weights.p))
    print("* N " + " ".join(f"{weight:.7f}" for weight in weights.n))
    return weights
