* sar10_cdac, cut short before its .subckt line
Cw0 TOPP VSS 1e-15
