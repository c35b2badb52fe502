"""linearity and linearity_mc bench post script"""

import math
import os
import sys
from pathlib import Path

from kiesa.analysis.sar import (GROUPS, group_weights, linearity, read_plates,
                                transition_levels)


def main():
    # Read the plate voltages of this run
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        sys.exit("linearity.py: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vdd = float(supply)
    except ValueError:
        sys.exit(f"linearity.py: SIGNOFF_VDD is {supply!r}, not a number")
    if not (math.isfinite(vdd) and vdd > 0):
        sys.exit(f"linearity.py: SIGNOFF_VDD is {supply!r}")
    try:
        weights = group_weights(read_plates(Path(folder) / "linearity_plates.txt"), vdd)
        result = linearity(transition_levels(weights.p, weights.n, vdd))
    except ValueError as error:
        sys.exit(f"linearity.py: {error}")

    # Weights and coupling, as notes
    groups = " ".join(str(group) for group in range(GROUPS - 1, -1, -1))
    print(f"* group weights, groups {groups}")
    print("* P " + " ".join(f"{weight:.7f}" for weight in weights.p))
    print("* N " + " ".join(f"{weight:.7f}" for weight in weights.n))
    coupling = max(abs(value) for value in weights.coupling_p + weights.coupling_n)
    print(f"* largest step of the other side's top plate: {coupling * vdd / result.lsb:.4f} LSB")
    print(f"* LSB {result.lsb * 1e3:.4f} mV, missing codes: "
          f"{' '.join(map(str, result.missing_codes)) or 'none'}")

    # Figures
    for name, value in result.figures().items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
