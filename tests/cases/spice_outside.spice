* an element before the subcircuit
R1 A B 1k
.subckt part A B
XN A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
