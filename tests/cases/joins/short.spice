* short
.subckt short IN OUT VDD VSS
XA IN OUT VSS part
.ends
