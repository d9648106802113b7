* merge case
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=2 l=0.15
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=2 l=0.15
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=3 l=0.15
X3 A B sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X4 A B sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
C0 A VSS 1.5f
.ends cell
