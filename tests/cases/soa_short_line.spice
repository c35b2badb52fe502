* soa_pair with a MOS line that lacks its bulk node
.subckt soa_pair VDD VSS IN OUT
XM1 OUT IN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
XM2 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5
.ends soa_pair
