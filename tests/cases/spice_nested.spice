* a subcircuit inside another
.subckt outer A B
.subckt inner A B
XN A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.ends
