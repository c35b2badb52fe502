# Rule file with d5 missing its value
kit = "sky130A"
[rule.d1]
value = 0.5
kit_rule = "lmin"
source = "device"
[rule.d5]
kit_rule = "licon.1 + 2 * licon.11"
source = "sum"
[rule.d6]
value = 0.28
kit_rule = "met1.1 + met1.2"
source = "sum"
