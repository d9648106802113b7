* cgm_bias
.subckt cgm_bias VDD VSS VBN VCN VBP VCP
* CORE, K = 4, weak inversion
XM1 X1 VGN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
XM2 X2 VGN SR VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XC1 VGN VCN X1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
XC2 VBP VCN X2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=8
XDCORE VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=4
* RESISTOR, xhigh_po then n-diffusion
XRX1 SR RX VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.36
XRX2 RX RMIDDLE VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.36
XDRX VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.36 m=2
XRN1 RMIDDLE RN1 VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7
XRN2 RN1 RN2 VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7
XRN3 RN2 RN3 VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7
XRN4 RN3 VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7
XDRN VSS VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7 m=2
* PMOS MIRROR
XP1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4
XP2 VGN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4
XP3 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4
XP4 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4
XDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4
* VBN, VCP SINK AND START-UP REPLICA
XM5 X5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
XM6 X6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XM7 X7 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
XC5 VBN VCN X5 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2
XC6 VCP VCN X6 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
XC7 SENSE VCN X7 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=8
XDVBN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=4
* VCN DIODE AND START-UP KICK
XM8 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4
XM9 VBP SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=4
XDKICK VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 m=2
* VCP DIODE AND START-UP PULL-UP
XP5 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=4
XP6 SENSE VCN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=4
XDPULL VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=6 m=2
.ends
