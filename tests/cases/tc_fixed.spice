* tc_fixed
.subckt tc_fixed A B VSS
XR1 A M1 VSS SKY130_FD_PR__RES_XHIGH_PO_0P69 MULT=2 L=2.36
XR2 M1 M2 VSS sky130_fd_pr__res_xhigh_po_0p35 l = 2.36 m=1
XR3 M2 M3 VSS sky130_fd_pr__res_xhigh_po_1p41 mult=1 l=2.36
XR4 M3 M4 VSS sky130_fd_pr__res_xhigh_po_2p85 l=2.36
XR5 M4 B VSS sky130_fd_pr__res_xhigh_po_5p73 l=2.36
.ends
