# Rule file without d6
kit = "sky130A"
[rule.d1]
value = 0.5
kit_rule = "lmin"
source = "device"
[rule.d5]
value = 0.28
kit_rule = "licon.1 + 2 * licon.11"
source = "sum"
