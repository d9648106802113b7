* nets_stage1, the critical nets of the stage under their flat names
.subckt stage1 INP INN X1P X1N X2P X2N VCMI VDD VSS
X0 xint1_sump X1N sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X1 xint1_sumn X1P sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X2 xint1_topp xint1_b4p sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X3 xint1_topn xint1_b4n sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X4 xint2_sump X2N sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X5 xint2_sumn X2P sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X6 xint2_topp xint2_bsp sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X7 xint2_topn xint2_bsn sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
C0 X1P VSS 100f
C1 X1N VSS 101f
C2 X1P X1N 20f
C3 xint1_sumn X1P 40f
C4 xint1_sump X1N 41f
C5 xint1_sump VSS 50f
C6 xint1_sumn VSS 51f
C7 xint1_sump xint1_sumn 8f
C8 xint1_topp VSS 60f
C9 xint1_topn VSS 61f
C10 xint1_topp xint1_topn 12f
C11 xint1_topp xint1_b4p 20f
C12 xint1_topn xint1_b4n 21f
C13 xint1_topp xint1_b4n 0.5f
C14 xint1_xota_fa VSS 70f
C15 xint1_xota_fb VSS 71f
C16 xint1_xota_fa xint1_xota_fb 6f
C17 X2P VSS 80f
C18 X2N VSS 81f
C19 X2P X2N 10f
C20 xint2_sumn X2P 11f
C21 xint2_sump X2N 11.5f
C22 xint2_sump VSS 30f
C23 xint2_sumn VSS 31f
C24 xint2_sump xint2_sumn 3f
C25 xint2_topp VSS 40f
C26 xint2_topn VSS 41f
C27 xint2_topp xint2_topn 2f
C28 xint2_topp xint2_bsp 10f
C29 xint2_topn xint2_bsn 10.5f
C30 xint2_xota_fa VSS 15f
C31 xint2_xota_fb VSS 16f
C32 xint2_xota_fa xint2_xota_fb 1f
C33 X1P xint1_xota_fa 2f
.ends stage1
