* unused
.subckt unused IN OUT EN VDD VSS
XA IN OUT VDD VSS part
.ends
