* two subcircuits, the second after the first's parasitic
.subckt Part A B VSS
XN B A VSS VSS sky130_fd_pr__nfet_01v8 W=1 l=0.15
+ nf=2
C0 A VSS 1.5f
.ends
.subckt top IN OUT VSS
XA IN OUT VSS Part
.ends
.end
XZ a line after the end is not read
