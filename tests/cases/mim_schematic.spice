* mim_schematic
.subckt array TOP A B VSS
XA TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
XB TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=20
.ends
