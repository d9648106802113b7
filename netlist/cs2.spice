* cs2
.subckt cs2 TOP_P TOP_N CS_P CS_N VSS
XCSP TOP_P CS_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
XCSN TOP_N CS_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=20
.ends
