# Noise table of the fft bench with a garbled comparator noise
[tt_3v3_27c]
comparator_lsb = "0.02 LSB"
passives = "tt_3v3_27c"
