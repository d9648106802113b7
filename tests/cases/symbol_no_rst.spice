* stage1 without its reset
.subckt stage1 INP INN X1P X1N X2P X2N REFP REFN VCM VCMI D0 D1 D2 D3 D4 P1 P1B P1D P1DB P2 P2B P2D P2DB VDD VSS
.ends
