* centroid_pair_p
.subckt centroid_pair_p DA DB GA GB S VDD
XA DA GA S VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8
XB DB GB S VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8
XDUMMY S VDD S VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2
.ends
