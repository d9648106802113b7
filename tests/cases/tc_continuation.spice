* tc_continuation
.subckt tc_continuation a b vss
XR1 a b
+ vss sky130_fd_pr__res_xhigh_po
+ w=0.69
* a comment between continuation lines
+ l=4.76 mult=1 ; l=1 in a comment
XR2 b vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=4.76 $ l=1 in a comment
.ends
