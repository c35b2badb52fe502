* sw_test with a width that is not a number
.subckt sw_test D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=3.4x l=0.5
.ends sw_test
