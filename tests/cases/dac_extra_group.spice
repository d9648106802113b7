* dac_extra_group, a unit on a bottom plate that the schematic lacks
.subckt dac TOP_P TOP_N B0_P B1_P B2_P B0_N B1_N B2_N VSS
X0 TOP_P B0_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X1 TOP_P B1_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X2 TOP_P B1_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X3 TOP_P B2_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X4 TOP_P B2_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X5 TOP_P B2_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X6 TOP_P B2_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X7 TOP_N B0_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X8 TOP_N B1_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X9 TOP_N B1_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X10 TOP_N B2_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X11 TOP_N B2_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X12 TOP_N B2_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X13 TOP_N B2_N sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X14 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X15 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X16 VSS VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
X17 TOP_P B5_P sky130_fd_pr__cap_mim_m3_1 w=4 l=4
C0 B0_P TOP_P 1.8f
C1 TOP_P B1_P 3.6f
C2 B2_P TOP_P 7.2f
C3 TOP_N B0_N 1.8f
C4 B1_N TOP_N 3.6f
C5 B2_N TOP_N 7.2f
C6 B2_P TOP_N 0.5f
C7 B0_P B1_P 2f
C8 TOP_P VSS 40f
C9 TOP_N VSS 40f
.ends dac
