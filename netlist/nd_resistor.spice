* nd_resistor
.subckt nd_resistor A B VSS
XR1 A MIDDLE1 VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7
XR2 MIDDLE1 MIDDLE2 VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7
XR3 MIDDLE2 MIDDLE3 VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7
XR4 MIDDLE3 B VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7
XDUMMY VSS VSS VSS sky130_fd_pr__res_generic_nd w=0.42 l=13.7 m=2
.ends
