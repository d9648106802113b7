* cs1
.subckt cs1 TOP_P TOP_N CS_P CS_N VSS
XCSP TOP_P CS_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16
XCSN TOP_N CS_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=28
.ends
