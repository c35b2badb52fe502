# Noise table of the fft bench with no passives' corner
[tt_3v3_27c]
comparator_lsb = 0.02
