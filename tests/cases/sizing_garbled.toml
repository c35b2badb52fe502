# Design file cut short inside a table header
kit = "sky130A"
[converter
resolution_bit = 10
