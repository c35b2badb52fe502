* sar10_cdac, extracted by Magic (a short made-up case)
.subckt sar10_cdac TOPP TOPN DP8 DN8 VSS
X0 TOPP DP8 sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265
X1 TOPN DN8 sky130_fd_pr__cap_mim_m3_1 w=1.265 l=1.265
Cw0 TOPP VSS 1e-15
Cw1 TOPN VSS 2e-15
Cw2 TOPP DP8 0.5e-15
Cw3 DP8 VSS 5e-15
Cw4 DN8 VSS 7e-15
Cw5 TOPN TOPP 0.25e-15
.ends sar10_cdac
