* tc_empty_value
.subckt tc_empty_value a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l= mult=1
.ends
