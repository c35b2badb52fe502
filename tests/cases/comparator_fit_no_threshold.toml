# Device fit of data/device_fit.toml without the threshold_v of pfet_g5v0d10v5.tt_3v3_27c
# Voltages and k' are magnitudes. vt_v is the intercept of the line fitted over
# window_v, threshold_v the threshold extrapolated at the largest transconductance.

[reference]
finger_width_um = 5.00
finger_count = 4
length_um = 0.50
vds_v = 0.010
step_v = 0.020

[width]
vds_v = 0.001
finger_width_um = [0.42, 0.50, 0.75, 1.00, 1.50, 2.00, 3.00, 5.00, 7.00, 10.00, 15.00, 20.00]
limit_pct = 5.0
range_um = [2.00, 20.00]

[nfet_g5v0d10v5.ss_2v5_125c]
kprime_a_per_v2 = 6.03854e-05
vt_v = 0.3153
window_v = [1.70, 2.50]
largest_error_pct = 1.76
threshold_v = 0.7633
ron_error_pct = -0.51
width_change_pct = [-10.21, -10.05, -9.99, -7.64, -5.20, -3.99, -2.85, 0.00, 1.45, 1.93, 2.33, 0.48]

[nfet_g5v0d10v5.tt_3v3_27c]
kprime_a_per_v2 = 5.66551e-05
vt_v = -0.8548
window_v = [2.50, 3.30]
largest_error_pct = 0.81
threshold_v = 0.8340
ron_error_pct = -0.20
width_change_pct = [-1.72, -2.80, -4.61, -3.12, -2.38, -2.00, -1.62, 0.00, 0.86, 0.91, 0.94, -0.83]

[nfet_g5v0d10v5.ff_3v6_m40c]
kprime_a_per_v2 = 5.48776e-05
vt_v = -2.2190
window_v = [2.80, 3.60]
largest_error_pct = 0.62
threshold_v = 0.8651
ron_error_pct = -0.10
width_change_pct = [2.24, 1.13, -0.41, 0.40, -0.26, -0.55, -0.79, 0.00, 0.63, 0.34, 0.10, -1.23]

[pfet_g5v0d10v5.ss_2v5_125c]
kprime_a_per_v2 = 2.06220e-05
vt_v = 0.4575
window_v = [1.70, 2.50]
largest_error_pct = 1.50
threshold_v = 0.8284
ron_error_pct = -0.48
width_change_pct = [-11.44, -10.63, -10.59, -5.62, -3.20, -2.25, -1.45, 0.00, 0.59, 1.98, 3.04, 3.97]

[pfet_g5v0d10v5.tt_3v3_27c]
kprime_a_per_v2 = 2.14767e-05
vt_v = -0.0646
window_v = [2.50, 3.30]
largest_error_pct = 0.77
ron_error_pct = -0.28
width_change_pct = [-3.24, -3.86, -5.25, -4.33, -3.42, -3.11, -2.88, 0.00, 1.26, 2.43, 3.31, 4.07]

[pfet_g5v0d10v5.ff_3v6_m40c]
kprime_a_per_v2 = 2.39001e-05
vt_v = -0.5615
window_v = [2.80, 3.60]
largest_error_pct = 0.68
threshold_v = 1.0139
ron_error_pct = -0.25
width_change_pct = [2.33, 0.98, -1.96, -3.89, -3.98, -4.13, -4.18, 0.00, 1.86, 2.87, 3.63, 4.25]
