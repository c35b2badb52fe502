# Pair width half a grid step off the 0.005 um grid
[comparator.devices.input_p]
device = "nfet"
w = 5.0025
l = 1.0
units = 6
