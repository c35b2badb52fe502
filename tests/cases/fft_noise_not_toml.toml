# Noise table of the fft bench that is not TOML
[tt_3v3_27c
comparator_lsb = 0.02
