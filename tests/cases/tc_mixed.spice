* tc_mixed
.subckt tc_mixed a b vss
XR1 a m vss sky130_fd_pr__res_xhigh_po w=0.69u l=4.76u
XR2 m b vss sky130_fd_pr__res_xhigh_po_0p69 l=4.76
.ends
