# A body-effect fit whose coefficient lies past 1 V/V
[nfet_g5v0d10v5.ss_2v5_125c]
eta_v_per_v = 1.2
largest_error_pct = 2.04
