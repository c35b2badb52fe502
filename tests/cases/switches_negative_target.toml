# Switch design with a negative target
[sizing]
design_margin_pct = 5
finger_width_min_um = 2.0
finger_width_max_um = 10.0

[[switch]]
device = "nfet"
style = "finger"
target_ohm = -100
