* soa_caps holds capacitors only; its MOS sits in another cell
.subckt soa_caps TOP BOTTOM
XC1 TOP BOTTOM sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
C1 TOP BOTTOM 1.2f
.ends soa_caps

.subckt soa_switch D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
.ends soa_switch
