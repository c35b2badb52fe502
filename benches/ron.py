"""ron bench post script"""

import os
import sys

from kiesa.analysis.ron import read_predictions, select_style, switch_figures

# Read the sweeps of this run
corner = os.environ.get("SIGNOFF_CORNER")
folder = os.environ.get("SIGNOFF_DIR")
if not corner or not folder:
    sys.exit("ron.py: SIGNOFF_CORNER and SIGNOFF_DIR must be set")
if len(sys.argv) != 2:
    sys.exit("usage: ron.py STYLE")
predictions = select_style(read_predictions("cells/switch_predictions.toml"), sys.argv[1])

# Print one figure of each kind a switch
for name, simulated, error, margin in switch_figures(predictions, corner, folder):
    print(f"* {name} at {corner}: simulated {simulated:.4g} ohm at VDS = 0, "
          f"predicted {predictions[name]['predicted_ohm'][corner]:.4g} ohm")
    print(f"error_pct = {error:.4f}")
    print(f"target_margin_pct = {margin:.4f}")
