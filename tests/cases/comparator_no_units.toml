# Pair device without units
[comparator.devices.input_p]
device = "nfet"
w = 5.0
l = 1.0
