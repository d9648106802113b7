* tc_no_length
.subckt tc_no_length a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 mult=1
.ends
