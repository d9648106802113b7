* mim_exact, units one by one as Magic writes them
.subckt array TOP A B VSS
X0 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X1 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X2 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X3 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X4 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X5 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X6 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X7 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X8 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X9 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X10 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X11 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X12 TOP A sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X13 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X14 TOP B sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X15 TOP A
+ sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X17 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Cw0 A B 1.8e-14
Cw1 A TOP 1.44e-14
Cw2 TOP B 14.4f
Cw3 A VSS 3.7e-14
Cw4 TOP VSS 5.1e-14
Rsubstrate untied_substrate 0 1m
.ends array
