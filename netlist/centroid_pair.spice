* centroid_pair
.subckt centroid_pair DA DB GA GB S VSS
XA DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8
XB DB GB S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8
XDUMMY S VSS S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
.ends
