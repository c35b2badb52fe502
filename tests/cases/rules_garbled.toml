# Garbled rule file
kit = "sky130A
[rule.d1
value = = 0.5
