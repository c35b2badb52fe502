# Reset width one grid step below the least 0.42 um
[comparator.devices.reset_p]
device = "pfet"
w = 0.415
l = 0.5
units = 1
