* xhigh_resistor_narrow
.subckt xhigh_resistor_narrow A B VSS
XR1 A MIDDLE1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.16
XR2 MIDDLE1 MIDDLE2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.16
XR3 MIDDLE2 B VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.16
XDUMMY VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=1.16 m=4
.ends
