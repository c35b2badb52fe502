"""Linearity bench of the extracted converter"""

import sys

from kiesa.analysis.sar import linearity, transition_levels
from kiesa.sim import bench_environment
from kiesa.weights import measure_weights


def main():
    # Environment of the run
    run = bench_environment("linearity_top.py", ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER",
                                                 "SIGNOFF_NETLIST"))
    folder, header, netlist = run["SIGNOFF_DIR"], run["SIGNOFF_HEADER"], run["SIGNOFF_NETLIST"]
    vdd = run["SIGNOFF_VDD"]

    # Weights of the whole converter and the loop over every code
    try:
        weights = measure_weights(folder, header, netlist, vdd)
        result = linearity(transition_levels(weights.p, weights.n, vdd))
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"linearity_top.py: {error}")

    # Extremes, LSB and figures
    print("\n".join(result.report()))


if __name__ == "__main__":
    main()
