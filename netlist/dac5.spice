* dac5
.subckt dac5 TOP_P TOP_N B0_P B1_P B2_P B3_P B4_P FIXED_P B0_N B1_N B2_N B3_N B4_N FIXED_N VSS
XB0P TOP_P B0_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
XB1P TOP_P B1_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2
XB2P TOP_P B2_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=4
XB3P TOP_P B3_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
XB4P TOP_P B4_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16
XFIXEDP TOP_P FIXED_P sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
XB0N TOP_N B0_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
XB1N TOP_N B1_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=2
XB2N TOP_N B2_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=4
XB3N TOP_N B3_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
XB4N TOP_N B4_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=16
XFIXEDN TOP_N FIXED_N sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=1
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=36
.ends
