* tc_word_length
.subckt tc_word_length a b vss
XR1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=long
.ends
