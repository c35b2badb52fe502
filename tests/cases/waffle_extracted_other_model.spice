* sw_test with a thin-oxide device
.subckt sw_test D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 w=3.4 l=0.5
.ends sw_test
