# Latch tail of the earlier topology added to the drawn comparator
[comparator.devices.latch_tail]
device = "pfet"
w = 8.0
l = 0.5
units = 2
