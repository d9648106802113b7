* tc_empty_last
.subckt tc_empty_last a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=
.ends
