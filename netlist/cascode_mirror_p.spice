* cascode_mirror_p
.subckt cascode_mirror_p IN OUT VC VDD
XM1 X1 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XM2 X2 IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=8
XC1 IN VC X1 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
XC2 OUT VC X2 VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=8
XDUMMY VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 m=4
.ends
