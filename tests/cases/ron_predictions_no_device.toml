# Predictions with a switch that names no device
[sw_a]
target_ohm = 100
[sw_a.predicted_ohm]
tt = 80
