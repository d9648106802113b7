* garbled
.subckt garbled IN OUT VDD VSS
XA IN OUT VDD VSS part
R1 IN OUT 10k
.ends
