* noise test case: a small sar10_comp with two devices a pair side and one of each other role
.subckt other A B
X0 A B B B sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends other
.subckt sar10_comp VDD VSS INP INN LATCH OUTP OUTN
* input pair, drain and source swapped as Magic may write them
X0 tail INP dip VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.15 pd=10.86 as=2.15
+ ps=10.86 w=5 l=1
X1 dip INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X2 din INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X3 tail INN din VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X5 tail bias source VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
X6 midp dip VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
X7 VDD din midn VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1
X8 OUTP OUTN midp VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1
X9 midn OUTP OUTN VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=1
X10 OUTP OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X11 VSS OUTP OUTN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1

C0 dip VSS 1.2f
R0 tail tail_1 0.5
.ends sar10_comp
