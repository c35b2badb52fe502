** soa_pair in the form xschem writes, with continuation lines and upper-case keywords
.subckt other A B
XM9 A B B B sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends other

.SUBCKT soa_pair VDD VSS IN OUT
*.ipin IN
*.opin OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.68 nf=1
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* a comment between two continuation lines
+ nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 mult=1 m=1
XM2
+ OUT IN VDD
+ VDD sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=3.36 nf=1 mult=1 m=1
XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 IN VSS VSS sky130_fd_pr__res_high_po_0p35 L=3.5 mult=1 m=1
C1 OUT VSS 5f
.ENDS
