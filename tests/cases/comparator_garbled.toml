# Comparator design that is not TOML: a device table left open
[comparator.devices.input_p
device = "nfet"
w = 5.0
