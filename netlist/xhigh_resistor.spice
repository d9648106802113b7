* xhigh_resistor
.subckt xhigh_resistor A B VSS
XR1 A MIDDLE VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.36
XR2 MIDDLE B VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.36
XDUMMY VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.36 m=2
.ends
