* ratio_other_cell
.subckt other DA DB GA GB S VSS
X0 S GB DB VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X1 DA GA S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X2 S GB DB VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X3 DB GB S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X4 S GB DB VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X5 S GA DA VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X6 DA GA S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X7 S GB DB VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X8 S VSS S VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.72 as=25.2 ps=150.08 w=5 l=0.5
X9 DB GB S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X10 S GA DA VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X11 DB GB S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X12 DA GA S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X13 S VSS S VSS sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.72 as=0 ps=0 w=5 l=0.5
X14 S VSS S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0 ps=0 w=5 l=0.5
X15 S VSS S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0 ps=0 w=5 l=0.5
X16 S GA DA VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X17 DB GB S VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X18 S GA DA VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
X19 DA GA S VSS
+ sky130_fd_pr__nfet_01v8 ad=0.9 pd=5.36 as=0.9 ps=5.36 w=5 l=0.5
Cw0 DA DB 5.40739e-15
Cw1 DA GA 1.55039e-15
.ends pair
