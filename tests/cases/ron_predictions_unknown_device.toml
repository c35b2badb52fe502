# Predictions with a switch whose device is neither an nfet nor a pfet
[sw_a]
device = "resistor"
target_ohm = 100
[sw_a.predicted_ohm]
tt = 80
