* sw_test with a diode line, which the reader does not place
.subckt sw_test D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=3.4 l=0.5
D0 B D sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends sw_test
