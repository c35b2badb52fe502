* A wire resistor without a value, written for the contact tests
.subckt cell D G S B
X0 D__t0 G S__t0 B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Rw0 S S__t0 ten
.ends cell
