# Reset width at the least 0.42 um
[comparator.devices.reset_p]
device = "pfet"
w = 0.42
l = 0.5
units = 1
