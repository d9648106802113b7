* cascode_mirror
.subckt cascode_mirror IN OUT VC VSS
XM1 X1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=2
XM2 X2 IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=8
XC1 IN VC X1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=2
XC2 OUT VC X2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=8
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=4
.ends
