* cmfb_cc
.subckt cmfb_cc TOP CC_P CC_N VSS
XCCP TOP CC_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2
XCCN TOP CC_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=12
.ends
