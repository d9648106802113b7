* diode_n
.subckt diode_n D VSS
XD D D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
XDUMMYDRAIN D VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=1
.ends
