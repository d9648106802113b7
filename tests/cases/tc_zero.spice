* tc_zero
.subckt tc_zero a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=0
.ends
