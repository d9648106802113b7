* tc_few_nodes
.subckt tc_few_nodes a b vss
XR1 a vss sky130_fd_pr__res_xhigh_po w=0.69 l=4.76
.ends
