* mim_a_high
.subckt array TOP A B VSS
X1 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
X2 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=8
X9 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=20
Cw1 A TOP 17.2996f
Cw2 B TOP 14.4f
.ends array
