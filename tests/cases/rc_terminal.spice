* Wire resistors of one port, written for the contact tests
.subckt cell D G S B
X0 D__t0 G S__t0 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 D__t1 G S__t1 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Rw0 S S__n1 10
Rw1 S__n1 S__t0 20
Rw2 S__n1 S__t1 20
Rw3 S__t0 S__t1 1000
Rw4 D D__t0 30
Rw5 D D__t1 60
.ends cell
