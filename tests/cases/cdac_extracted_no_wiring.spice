* sar10_cdac, extracted by Magic (no wiring capacitor)
.subckt sar10_cdac TOPP TOPN DP8 DN8 VSS
X0 TOPP DP8 sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265
.ends sar10_cdac
