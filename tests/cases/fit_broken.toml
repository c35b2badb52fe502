# Device fit case that is not TOML
[nfet_g5v0d10v5.tt_3v3_27c
kprime_a_per_v2 = 5.7e-05
