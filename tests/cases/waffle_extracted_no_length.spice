* sw_test with a device that has no length
.subckt sw_test D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=3.4
.ends sw_test
