# Predictions of two made-up switches for the ron bench tests
[sw_a]
device = "nfet_g5v0d10v5"
target_ohm = 100
[sw_a.predicted_ohm]
tt = 80

[sw_b]
device = "pfet_g5v0d10v5"
target_ohm = 2000
[sw_b.predicted_ohm]
tt = 2100
