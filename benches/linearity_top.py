"""Linearity bench of the extracted converter"""

import math
import os
import sys
from pathlib import Path

from kiesa.analysis.sar import linearity, transition_levels
from kiesa.weights import measure_weights


def main():
    # Environment of the run
    names = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"linearity_top.py: {' and '.join(missing)} must be set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        sys.exit(f"linearity_top.py: SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a number")
    if not (math.isfinite(vdd) and vdd > 0):
        sys.exit(f"linearity_top.py: SIGNOFF_VDD is {vdd}")

    # Weights of the whole converter and the loop over every code
    try:
        weights = measure_weights(folder, header, netlist, vdd)
        result = linearity(transition_levels(weights.p, weights.n, vdd))
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"linearity_top.py: {error}")

    # Extremes and LSB, as notes
    widest = int(result.dnl.argmax()) + 1
    narrowest = int(result.dnl.argmin()) + 1
    print(f"* LSB {result.lsb * 1e3:.4f} mV, widest code {widest}, narrowest code {narrowest}, "
          f"missing codes: {' '.join(map(str, result.missing_codes)) or 'none'}")

    # Figures
    for name, value in result.figures().items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
