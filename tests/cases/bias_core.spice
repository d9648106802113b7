* bias_core
.subckt bias_core VDD VSS
X0 x1 vgn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X1 VBP VCN x2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X2 VSS vgn x1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X3 x2 vgn sr VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
