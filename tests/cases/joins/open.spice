* open
.subckt open IN OUT VDD VSS
XA IN OUT VDD VSS part
