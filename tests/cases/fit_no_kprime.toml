# Device fit case with a missing value
[width]
finger_width_um = [2.0, 5.0]

[nfet_g5v0d10v5.tt_3v3_27c]
kprime_a_per_v2 = 5.7e-05
vt_v = -0.85
width_change_pct = [-4.0, 0.0]

[pfet_g5v0d10v5.tt_3v3_27c]
vt_v = -0.06
width_change_pct = [-4.0, 0.0]
