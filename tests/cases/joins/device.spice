* device
.subckt device IN OUT VDD VSS
XA IN OUT VDD VSS part
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
