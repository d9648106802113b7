* ci1
.subckt ci1 TOP_P TOP_N CI_P CI_N VSS
XCIP TOP_P CI_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=32
XCIN TOP_N CI_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=32
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=36
.ends
