# Mismatch fit cut off in the middle of the nfet's table
[nfet_g5v0d10v5]
a_vt_mV_um =
