* tc_model_inside
.subckt tc_model_inside a b vss
XR1 a b sky130_fd_pr__res_xhigh_po vss w=0.69 l=4.76
.ends
