* mim_past
.subckt array TOP A B VSS
X1 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
X2 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
X9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=20
Cw1 A TOP 14.4f
Cw2 B TOP 14.69286f
.ends array
