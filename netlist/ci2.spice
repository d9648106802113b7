* ci2
.subckt ci2 TOP_P TOP_N CI_P CI_N VSS
XCIP TOP_P CI_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
XCIN TOP_N CI_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=20
.ends
