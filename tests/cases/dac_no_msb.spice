* dac_no_msb, two bits of two units on each side
.subckt dac TOP_P TOP_N B0_P B1_P B0_N B1_N VSS
XB0P TOP_P B0_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XB1P TOP_P B1_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XB0N TOP_N B0_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
XB1N TOP_N B1_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4 m=2
.ends
