* A port whose wire never reaches a device, written for the contact tests
.subckt cell D G S B
X0 D__t0 G S__t0 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Rw0 S S__n1 10
Rw1 S__n2 S__t0 10
Rw2 D D__t0 10
.ends cell
