* A flat stage for the capacitors of the sndr bench, in 3.5 um units of
* 26.645 fF at the nominal corner. Cs1 stands apart from the DAC.
.subckt stage1 X1P X1N X2P X2N VSS
X1 xint1_topp xint1_bsp sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=16
X2 xint1_topp xint1_b4p sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=16
X3 xint1_topp xint1_b3p sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=8
X4 xint1_topp xint1_b2p sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=4
X5 xint1_topp xint1_b1p sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=2
X6 xint1_topp xint1_b0p sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X7 xint1_topp xint1_fp sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X8 xint1_topn xint1_bsn sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=16
X9 xint1_topn xint1_b4n sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=16
X10 xint1_topn xint1_b3n sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=8
X11 xint1_topn xint1_b2n sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=4
X12 xint1_topn xint1_b1n sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=2
X13 xint1_topn xint1_b0n sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X14 xint1_topn xint1_fn sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X15 xint1_sump X1N sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=32
X16 xint1_sumn X1P sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=32
X17 xint1_cmfb X1P sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=2
X18 xint1_cmfb X1N sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=2
X19 xint2_topp xint2_bsp sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=8
X20 xint2_topn xint2_bsn sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5 m=8
C1 xint1_topp xint1_b4p 10f
C2 xint1_topn xint1_b4n 10f
C3 xint1_sump X1N 5f
C4 xint1_sumn X1P 5f
C5 xint1_sump VSS 100f
C6 xint1_sumn VSS 100f
C7 xint1_sump xint1_sumn 20f
C8 xint1_topp VSS 50f
C9 xint1_topn VSS 50f
C10 xint1_topp xint1_topn 10f
C11 X1P VSS 300f
C12 X1N VSS 300f
C13 X1P X1N 40f
.ends
