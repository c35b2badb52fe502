# Reset length one grid step below the least 0.5 um
[comparator.devices.reset_p]
device = "pfet"
w = 0.5
l = 0.495
units = 1
