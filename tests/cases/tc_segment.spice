* tc_segment
.subckt tc_segment a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=4.76 mult=1
XM1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.76
.ends
