# Switch design with a waffle switch and no waffle_lines_max
[sizing]
design_margin_pct = 5
finger_width_min_um = 2.0
finger_width_max_um = 10.0

[[switch]]
device = "nfet"
style = "asymmetric_waffle"
target_ohm = 400
