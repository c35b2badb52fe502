# Pair width one grid step above the drawn 5 um
[comparator.devices.input_p]
device = "nfet"
w = 5.005
l = 1.0
units = 6
