* nets_budget_over, every budgeted net of the stage 0.01 fF over its row
.subckt stage1 INP INN X1P X1N X2P X2N VCMI VDD VSS
X0 xint1_sump X1N sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X1 xint1_sumn X1P sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X2 xint1_topp xint1_b4p sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X3 xint1_topn xint1_b4n sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X4 xint2_sump X2N sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X5 xint2_sumn X2P sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X6 xint2_topp xint2_bsp sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X7 xint2_topn xint2_bsn sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
C0 X1P VSS 330.00f
C1 X1N VSS 330.00f
C2 X1P X1N 22.01f
C3 X1P xint1_sumn 40.00f
C4 X1N xint1_sump 40.00f
C5 xint1_sump VSS 93.00f
C6 xint1_sumn VSS 93.00f
C7 xint1_sump xint1_sumn 33.01f
C8 xint1_topp VSS 79.00f
C9 xint1_topn VSS 79.00f
C10 xint1_topp xint1_topn 48.01f
C11 xint1_topp xint1_b4p 20.00f
C12 xint1_topn xint1_b4n 20.00f
C13 X2P VSS 139.00f
C14 X2N VSS 139.00f
C15 X2P X2N 14.01f
C16 X2P xint2_sumn 10.00f
C17 X2N xint2_sump 10.00f
C18 xint2_sump VSS 48.00f
C19 xint2_sumn VSS 48.00f
C20 xint2_sump xint2_sumn 17.01f
C21 xint2_topp VSS 37.00f
C22 xint2_topn VSS 37.00f
C23 xint2_topp xint2_topn 21.01f
C24 xint2_topp xint2_bsp 10.00f
C25 xint2_topn xint2_bsn 10.00f
C26 xint1_xota_fa VSS 70.00f
C27 xint1_xota_fb VSS 70.00f
C28 xint1_xota_fa xint1_xota_fb 5.00f
C29 xint2_xota_fa VSS 70.00f
C30 xint2_xota_fb VSS 70.00f
C31 xint2_xota_fa xint2_xota_fb 5.00f
.ends stage1
