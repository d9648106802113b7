* tc_negative
.subckt tc_negative a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=-4.76
.ends
