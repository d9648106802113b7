* tc_many_nodes
.subckt tc_many_nodes a b vss
XR1 a b vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=4.76
.ends
