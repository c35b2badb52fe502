* sar10_cdac, extracted by Magic (garbled value)
.subckt sar10_cdac TOPP TOPN DP8 DN8 VSS
Cw0 TOPP VSS 1e-15
Cw1 DP8 VSS five
.ends sar10_cdac
