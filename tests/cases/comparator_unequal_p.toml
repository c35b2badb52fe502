# Pair whose INP side has one unit fewer than its INN side
[comparator.devices.input_p]
device = "nfet"
w = 5.0
l = 1.0
units = 5
