* inverter
.subckt inverter IN OUT VDD VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=8
XDUMMYN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2
XDUMMYP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 m=2
.ends
