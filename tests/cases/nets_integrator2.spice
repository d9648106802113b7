* nets_integrator2, a second integrator with known couplings
.subckt integrator2 X1P X1N X2P X2N VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB RST VDD VSS
X0 xota_fa SUMP xota_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 xota_fb SUMN xota_tail VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 SUMP X2N sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X3 SUMN X2P sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X4 TOPP BSP sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X5 TOPN BSN sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
C0 X2P VSS 40f
C1 X2P X2N 3f
C2 X2N VSS 42f
C3 X2P SUMN 6f
C4 X2N SUMP 5f
C5 SUMP VSS 12f
C6 SUMP SUMN 0.5f
C7 SUMN VSS 13f
C8 TOPP VSS 9f
C9 TOPP BSP 4f
C10 TOPP TOPN 2f
C11 TOPN VSS 8f
C12 TOPN BSN 4.5f
C13 TOPP X2P 0.25f
C14 xota_fa VSS 20f
C15 xota_fb VSS 21f
C16 xota_fa xota_fb 1f
.ends integrator2
