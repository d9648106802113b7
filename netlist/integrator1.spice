* integrator1
.subckt integrator1 INP INN X1P X1N REFP REFN VCM VCMI D0 D1 D2 D3 D4 P1 P1B P1D P1DB P2 P2B P2D P2DB RST VDD VSS
XOTA SUMP SUMN X1P X1N CMFB SINKBIAS VDD VSS ota
* CAPACITORS: SIDE P INTEGRATES INTO X1N, SIDE N INTO X1P
XDAC TOPP TOPN B0P B1P B2P B3P B4P FP B0N B1N B2N B3N B4N FN VSS dac5
XCI SUMP SUMN X1N X1P VSS ci1
XCC CMFB X1P X1N VSS cmfb_cc
XCR CRTP CRTN CRBP CRBN VSS cmfb_cr
* CODE AND RESET COMPLEMENTS
XINV0 D0 D0B VDD VSS inverter
XINV1 D1 D1B VDD VSS inverter
XINV2 D2 D2B VDD VSS inverter
XINV3 D3 D3B VDD VSS inverter
XINV4 D4 D4B VDD VSS inverter
XANT P1 VSS antenna_diode
XINVR RST RSTB VDD VSS inverter
* TOP PLATES
XTOPP VCMI TOPP P1 P1B VDD VSS switch_top
XTOPN VCMI TOPN P1 P1B VDD VSS switch_top
XSERP TOPP SUMP P2 P2B VDD VSS switch_series
XSERN TOPN SUMN P2 P2B VDD VSS switch_series
* DAC: A SET BIT TAKES REFN ON SIDE P AND REFP ON SIDE N, THE FIXED UNIT LIKEWISE
* THE MSB GROUP SAMPLES THE INPUT IN PHI1, INP ON SIDE N, AND THE OTHER BITS TAKE VCM
XR0P VCM B0P P1D P1DB VDD VSS switch_dac
XF0P M0P B0P P2D P2DB VDD VSS switch_dac2
XH0P REFN M0P D0 D0B VDD VSS switch_dac2
XL0P REFP M0P D0B D0 VDD VSS switch_dac2
XR0N VCM B0N P1D P1DB VDD VSS switch_dac
XF0N M0N B0N P2D P2DB VDD VSS switch_dac2
XH0N REFP M0N D0 D0B VDD VSS switch_dac2
XL0N REFN M0N D0B D0 VDD VSS switch_dac2
XR1P VCM B1P P1D P1DB VDD VSS switch_dac2
XF1P M1P B1P P2D P2DB VDD VSS switch_dac4
XH1P REFN M1P D1 D1B VDD VSS switch_dac4
XL1P REFP M1P D1B D1 VDD VSS switch_dac4
XR1N VCM B1N P1D P1DB VDD VSS switch_dac2
XF1N M1N B1N P2D P2DB VDD VSS switch_dac4
XH1N REFP M1N D1 D1B VDD VSS switch_dac4
XL1N REFN M1N D1B D1 VDD VSS switch_dac4
XR2P VCM B2P P1D P1DB VDD VSS switch_dac4
XF2P M2P B2P P2D P2DB VDD VSS switch_dac8
XH2P REFN M2P D2 D2B VDD VSS switch_dac8
XL2P REFP M2P D2B D2 VDD VSS switch_dac8
XR2N VCM B2N P1D P1DB VDD VSS switch_dac4
XF2N M2N B2N P2D P2DB VDD VSS switch_dac8
XH2N REFP M2N D2 D2B VDD VSS switch_dac8
XL2N REFN M2N D2B D2 VDD VSS switch_dac8
XR3P VCM B3P P1D P1DB VDD VSS switch_dac8
XF3P M3P B3P P2D P2DB VDD VSS switch_dac16
XH3P REFN M3P D3 D3B VDD VSS switch_dac16
XL3P REFP M3P D3B D3 VDD VSS switch_dac16
XR3N VCM B3N P1D P1DB VDD VSS switch_dac8
XF3N M3N B3N P2D P2DB VDD VSS switch_dac16
XH3N REFP M3N D3 D3B VDD VSS switch_dac16
XL3N REFN M3N D3B D3 VDD VSS switch_dac16
XINP INN B4P P1D P1DB VDD VSS switch_input
XF4P M4P B4P P2D P2DB VDD VSS switch_dac32
XH4P REFN M4P D4 D4B VDD VSS switch_dac32
XL4P REFP M4P D4B D4 VDD VSS switch_dac32
XINN INP B4N P1D P1DB VDD VSS switch_input
XF4N M4N B4N P2D P2DB VDD VSS switch_dac32
XH4N REFP M4N D4 D4B VDD VSS switch_dac32
XL4N REFN M4N D4B D4 VDD VSS switch_dac32
XRFP VCM FP P1D P1DB VDD VSS switch_dac
XFFP REFN FP P2D P2DB VDD VSS switch_dac
XRFN VCM FN P1D P1DB VDD VSS switch_dac
XFFN REFP FN P2D P2DB VDD VSS switch_dac
* RESET: INPUT PLATE TO VCMI, OUTPUT PLATE TO VCM
XRSP VCMI SUMP RST RSTB VDD VSS switch_reset
XRSN VCMI SUMN RST RSTB VDD VSS switch_reset
XRXP VCM X1N RST RSTB VDD VSS switch_reset
XRXN VCM X1P RST RSTB VDD VSS switch_reset
* CMFB: REFRESH IN PHI1 BETWEEN VCM AND SINKBIAS, SHARE IN PHI2
XCM1P VCM CRBP P1 P1B VDD VSS switch_cmfb
XCM2P SINKBIAS CRTP P1 P1B VDD VSS switch_cmfb
XCM3P X1P CRBP P2 P2B VDD VSS switch_cmfb
XCM4P CMFB CRTP P2 P2B VDD VSS switch_cmfb
XCM1N VCM CRBN P1 P1B VDD VSS switch_cmfb
XCM2N SINKBIAS CRTN P1 P1B VDD VSS switch_cmfb
XCM3N X1N CRBN P2 P2B VDD VSS switch_cmfb
XCM4N CMFB CRTN P2 P2B VDD VSS switch_cmfb
.ends
