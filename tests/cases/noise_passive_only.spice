* noise test case: a sar10_comp of passive parts alone
.subckt sar10_comp VDD VSS INP INN LATCH OUTP OUTN
C0 INP VSS 1f
R0 INN VSS 1k
.ends sar10_comp
