# Predictions of two made-up switches for the ron bench tests
[sw_a]
target_ohm = 100
[sw_a.predicted_ohm]
tt = 80

[sw_b]
target_ohm = 2000
[sw_b.predicted_ohm]
tt = 2100
