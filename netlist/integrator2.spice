* integrator2
.subckt integrator2 X1P X1N X2P X2N VCM VCMI P1 P1B P1D P1DB P2 P2B P2D P2DB RST VDD VSS
XOTA SUMP SUMN X2P X2N CMFB SINKBIAS VDD VSS ota2
* CAPACITORS: SIDE P INTEGRATES INTO X2N, SIDE N INTO X2P
XCS TOPP TOPN BSP BSN VSS cs2
XCI SUMP SUMN X2N X2P VSS ci2
XCC CMFB X2P X2N VSS cmfb_cc
XCR CRTP CRTN CRBP CRBN VSS cmfb_cr
XINVR RST RSTB VDD VSS inverter
* SAMPLING OF X1 WHILE THE FIRST INTEGRATOR HOLDS, X1P ON SIDE N
XTOPP VCMI TOPP P1 P1B VDD VSS switch_top2
XTOPN VCMI TOPN P1 P1B VDD VSS switch_top2
XSERP TOPP SUMP P2 P2B VDD VSS switch_series2
XSERN TOPN SUMN P2 P2B VDD VSS switch_series2
XINP X1N BSP P1D P1DB VDD VSS switch_input2
XINN X1P BSN P1D P1DB VDD VSS switch_input2
XCOMP VCM BSP P2D P2DB VDD VSS switch_common2
XCOMN VCM BSN P2D P2DB VDD VSS switch_common2
* RESET: INPUT PLATE TO VCMI, OUTPUT PLATE TO VCM
XRSP VCMI SUMP RST RSTB VDD VSS switch_reset
XRSN VCMI SUMN RST RSTB VDD VSS switch_reset
XRXP VCM X2N RST RSTB VDD VSS switch_reset
XRXN VCM X2P RST RSTB VDD VSS switch_reset
* CMFB: REFRESH IN PHI1 BETWEEN VCM AND SINKBIAS, SHARE IN PHI2
XCM1P VCM CRBP P1 P1B VDD VSS switch_cmfb
XCM2P SINKBIAS CRTP P1 P1B VDD VSS switch_cmfb
XCM3P X2P CRBP P2 P2B VDD VSS switch_cmfb
XCM4P CMFB CRTP P2 P2B VDD VSS switch_cmfb
XCM1N VCM CRBN P1 P1B VDD VSS switch_cmfb
XCM2N SINKBIAS CRTN P1 P1B VDD VSS switch_cmfb
XCM3N X2N CRBN P2 P2B VDD VSS switch_cmfb
XCM4N CMFB CRTN P2 P2B VDD VSS switch_cmfb
.ends
