"""offset bench post script"""

import math
import os
import sys

from kiesa.analysis.offset import measure_offsets, search_range_v


def main():
    # Supply and run folder
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        sys.exit("offset.py: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vdd = float(supply)
    except ValueError:
        sys.exit(f"offset.py: SIGNOFF_VDD is {supply!r}, not a number")
    if not (math.isfinite(vdd) and vdd > 0):
        sys.exit(f"offset.py: SIGNOFF_VDD is {supply!r}")

    # Thresholds at the decision common modes
    try:
        offsets = measure_offsets(folder, vdd)
    except ValueError as error:
        sys.exit(f"offset.py: {error}")

    # Searches, as notes
    print(f"* LSB {vdd / 512 * 1e3:.4f} mV, search range +/-{search_range_v() * 1e3:.3f} mV")
    for decision, search in offsets.searches.items():
        if search.in_range:
            print(f"* decision {decision}: threshold {search.threshold_v * 1e3:.4f} mV "
                  f"+/-{search.resolution_v * 1e6:.1f} uV")
        else:
            side = "below" if search.threshold_v < 0 else "above"
            print(f"* decision {decision}: threshold {side} the search range, "
                  f"printed as its end")

    # Figures
    for name, value in offsets.figures().items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
