* nets_ota2, the same nets in ota2
.subckt ota2 INP INN OUTP OUTN CMFB SINKBIAS VDD VSS
X0 fa INP tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
X1 fb INN tail VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15
X2 fa pcascode OUTN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5
X3 fb pcascode OUTP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5
X4 INP OUTN sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X5 OUTP INN sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X6 CMFB OUTP sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X7 CMFB OUTN sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
X8 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=3.5 w=3.5
C0 INP VSS 10f
C1 INP OUTN 5f
C2 fa INP 2f
C3 INP INN 1.5f
C4 INN VSS 11f
C5 INN OUTP 6f
C6 INN fb 2.5f
C7 fb fa 3f
C8 fa VSS 20f
C9 fb VSS 21f
C10 OUTP VSS 30f
C11 OUTN OUTP 7f
C12 OUTP CMFB 4f
C13 CMFB OUTN 4.5f
C14 OUTN VSS 31f
C15 OUTP fb 1f
C16 OUTN fa 0.25f
C17 VSS VDD 100f
.ends ota2
