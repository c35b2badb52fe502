# Release device of the drawn comparator drawn as an nfet, whose body the cell ties to VDD
[comparator.devices.release_p]
device = "nfet"
w = 8.0
l = 1.0
units = 1
