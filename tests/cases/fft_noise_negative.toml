# Noise table of the fft bench with a negative comparator noise
[tt_3v3_27c]
comparator_lsb = -0.02
passives = "tt_3v3_27c"
