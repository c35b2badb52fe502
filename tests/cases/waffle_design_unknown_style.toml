# Switch design with a style that Kiesa does not draw
[sizing]
design_margin_pct = 5
finger_width_min_um = 2.0
finger_width_max_um = 10.0
waffle_lines_max = 40

[[switch]]
device = "nfet"
style = "serpentine"
target_ohm = 400
