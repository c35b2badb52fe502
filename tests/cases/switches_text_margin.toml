# Switch design with a text margin
[sizing]
design_margin_pct = "five"
finger_width_min_um = 2.0
finger_width_max_um = 10.0

[[switch]]
device = "nfet"
style = "finger"
target_ohm = 100
