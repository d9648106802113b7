* cmfb_cr
.subckt cmfb_cr TOP_P TOP_N CR_P CR_N VSS
XCRP TOP_P CR_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
XCRN TOP_N CR_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=10
.ends
