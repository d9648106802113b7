* ratio_a_high
.subckt pair DA DB GA GB S VSS
X1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=7
X4 DA GA S VSS sky130_fd_pr__nfet_01v8 w=5.1 l=0.5
X2 S GB DB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8
X9 S VSS S VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4
.ends
