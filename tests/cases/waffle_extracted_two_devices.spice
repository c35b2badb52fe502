* sw_test, written for tests/test_extracted.py in the form Magic extracts
.subckt sw_test D G S B
X0 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=0.0798 pd=1.13 as=0.08123 ps=1.14
+ w=3.4 l=0.5
X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 m=2
Cw0 B D 4.2107e-16
Rw0 S S1 1.5
.ends sw_test
