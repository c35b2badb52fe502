# Predictions with a switch that has no target
[sw_a]
[sw_a.predicted_ohm]
tt = 80
