# A body-effect fit with no table for the device
[reference]
width_um = 5.00
