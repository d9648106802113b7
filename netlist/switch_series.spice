* switch_series
.subckt switch_series A B CK CKB VDD VSS
XN A CK B VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 m=8
XP A CKB B VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 m=8
XDUMMYN A VSS A VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 m=2
XDUMMYP A VDD A VDD sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 m=2
.ends
