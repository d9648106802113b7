* nd_resistor_wide
.subckt nd_resistor_wide A B VSS
XR1 A MIDDLE1 VSS sky130_fd_pr__res_generic_nd w=1 l=5
XR2 MIDDLE1 MIDDLE2 VSS sky130_fd_pr__res_generic_nd w=1 l=5
XR3 MIDDLE2 B VSS sky130_fd_pr__res_generic_nd w=1 l=5
XDUMMY VSS VSS VSS sky130_fd_pr__res_generic_nd w=1 l=5 m=2
.ends
