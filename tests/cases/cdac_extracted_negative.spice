* sar10_cdac, extracted by Magic (negative capacitor)
.subckt sar10_cdac TOPP TOPN DP8 DN8 VSS
Cw0 TOPP VSS -1e-15
.ends sar10_cdac
