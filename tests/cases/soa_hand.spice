* soa_hand, one nfet for the hand-worked case of tests/test_soa.py
.subckt soa_hand D G S B
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5
.ends soa_hand
