* top
.subckt top IN OUT VDD VSS
XA IN MID VDD VSS part
XB MID OUT
+ VDD VSS part
.ends
