# A waffle switch without its effective W/L

[sw_test]
style = "waffle"
target_ohm = 400
w_over_l_extracted = 14.8
w_over_l = 20.0
