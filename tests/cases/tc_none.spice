* tc_none: nothing here is a res_xhigh_po instance
* XR9 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=4.76
.subckt tc_none a b vss
XR1 a b vss sky130_fd_pr__res_high_po_0p69 l=4.76
XR2 a b vss sky130_fd_pr__res_xhigh_po_0p70 l=4.76
XM1 b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=4.76
R1 a b 15k
.ends
.control
xr3 a b vss sky130_fd_pr__res_xhigh_po l=
.endc
