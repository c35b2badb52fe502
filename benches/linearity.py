"""linearity and linearity_mc bench post script"""

import math
import os
import sys
from pathlib import Path

from kiesa.analysis.offset import DECISIONS, measure_offsets, offsets_of_decisions
from kiesa.analysis.sar import (GROUPS, group_weights, linearity, read_plates,
                                transition_levels)


def main():
    # Supply and run folder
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

    # Group weights and comparator thresholds of this sample
    try:
        weights = group_weights(read_plates(Path(folder) / "linearity_plates.txt"), vdd)
        offsets = measure_offsets(folder, vdd)
    except ValueError as error:
        sys.exit(f"linearity.py: {error}")
    outside = [decision for decision, search in offsets.searches.items() if not search.in_range]
    if outside:
        sys.exit(f"linearity.py: the threshold search of decisions {outside} left its range, "
                 "so the conversion has no offset to use there")

    # Conversion with the offset of each decision
    used = offsets_of_decisions(offsets.by_decision)
    try:
        result = linearity(transition_levels(weights.p, weights.n, vdd, used))
    except ValueError as error:
        sys.exit(f"linearity.py: {error}")

    # Weights and coupling, as notes
    groups = " ".join(str(group) for group in range(GROUPS - 1, -1, -1))
    print(f"* group weights, groups {groups}")
    print("* P " + " ".join(f"{weight:.7f}" for weight in weights.p))
    print("* N " + " ".join(f"{weight:.7f}" for weight in weights.n))
    coupling = max(abs(value) for value in weights.coupling_p + weights.coupling_n)
    print(f"* largest step of the other side's top plate: {coupling * vdd / result.lsb:.4f} LSB")

    # Offsets used, as notes
    searched = " ".join(str(decision) for decision in DECISIONS)
    print(f"* comparator offsets, decisions {searched}, in mV: "
          + " ".join(f"{offsets.by_decision[decision] * 1e3:+.4f}" for decision in DECISIONS))
    resolution = max(search.resolution_v for search in offsets.searches.values())
    spread = max(used) - min(used)
    print(f"* decisions 5 to 9 use the offset of decision 10; offsets within "
          f"+/-{resolution * 1e6:.1f} uV, spread {spread * 1e3:.4f} mV "
          f"= {spread / result.lsb:.4f} LSB")

    # Extremes, LSB and figures
    print("\n".join(result.report()))


if __name__ == "__main__":
    main()
