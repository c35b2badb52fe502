# Pair whose INN side has one unit fewer than its INP side
[comparator.devices.input_n]
device = "nfet"
w = 5.0
l = 1.0
units = 5
