# A body-effect fit whose coefficient is text
[nfet_g5v0d10v5.ss_2v5_125c]
eta_v_per_v = "0.22"
largest_error_pct = 2.04
