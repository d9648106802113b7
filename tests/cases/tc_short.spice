* tc_short
.subckt tc_short a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=0.05
.ends
