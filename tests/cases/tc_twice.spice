* tc_twice
.subckt tc_twice a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po l=4.76 w=0.69 L=2.36
.ends
