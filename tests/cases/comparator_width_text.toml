# Device of the drawn comparator whose width is text
[comparator.devices.input_p]
device = "nfet"
w = "five"
l = 1.0
units = 6
