# Input device of the drawn comparator drawn as a pfet, whose body the cell ties to VSS
[comparator.devices.input_p]
device = "pfet"
w = 5.0
l = 1.0
units = 6
