# Predictions of two switches for tests/test_extracted.py

[sw_test]
style = "waffle"
target_ohm = 400
w_over_l_effective = 20.0
w_over_l_extracted = 14.8
w_over_l = 20.0
[sw_test.predicted_ohm]
tt = 400.0

[sw_finger]
style = "finger"
target_ohm = 400
w_over_l = 12.0
[sw_finger.predicted_ohm]
tt = 400.0
