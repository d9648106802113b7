* stage1 with ideal capacitors, switches and amplifiers, the MSB group of the DAC sampling the input
* Nets carry the names of the flat extraction, so that the benches reach the
* CMFB gates and sink biases they seed. Each amplifier holds its outputs about
* VCM by itself, and its SINKBIAS and CMFB nodes only give the seed its nodes.
* A switch of 100 ohm on and 1e12 ohm off, on above 0.9 V of control. It turns
* smoothly, so that the solver keeps its tolerances through the edges.
.subckt switch A B CP CN
BSW A B I = V(A,B) * (1e-12 + 1e-2 / (1 + exp(-40 * (V(CP,CN) - 0.9))))
.ends

.subckt stage1 INP INN X1P X1N X2P X2N REFP REFN VCM VCMI D0 D1 D2 D3 D4 P1 P1B P1D P1DB P2 P2B P2D P2DB RST VDD VSS

* INTEGRATOR 1: AMPLIFIER OF GAIN 1E7 AND 1.6 GHZ UNITY GAIN ON 1 PF
G1P VCM X1P xint1_sump xint1_sumn 0.01
G1N VCM X1N xint1_sumn xint1_sump 0.01
R1P X1P VCM 1e9
R1N X1N VCM 1e9
C1P X1P VCM 1p
C1N X1N VCM 1p
V1SINK xint1_sinkbias VSS 0.6
R1CMFB xint1_cmfb xint1_sinkbias 1meg
* top plates
XS1TOPP VCMI xint1_topp P1 VSS switch
XS1TOPN VCMI xint1_topn P1 VSS switch
XS1SERP xint1_topp xint1_sump P2 VSS switch
XS1SERN xint1_topn xint1_sumn P2 VSS switch
* reset: input plate to VCMI, output plate to VCM
XS1RSP VCMI xint1_sump RST VSS switch
XS1RSN VCMI xint1_sumn RST VSS switch
XS1RXP VCM X1N RST VSS switch
XS1RXN VCM X1P RST VSS switch
* Ci1, 32 units: side P integrates into X1N
C1IP xint1_sump X1N 852.64f
C1IN xint1_sumn X1P 852.64f
* DAC: a set bit takes REFN on side P and REFP on side N, the fixed unit likewise
C1B0P xint1_topp xint1_b0p 26.645f
C1B1P xint1_topp xint1_b1p 53.29f
C1B2P xint1_topp xint1_b2p 106.58f
C1B3P xint1_topp xint1_b3p 213.16f
C1B4P xint1_topp xint1_b4p 426.32f
C1FP xint1_topp xint1_fp 26.645f
XS1R0P VCM xint1_b0p P1D VSS switch
XS1F0P xint1_m0p xint1_b0p P2D VSS switch
XS1H0P REFN xint1_m0p D0 VSS switch
XS1L0P REFP xint1_m0p VDD D0 switch
XS1R1P VCM xint1_b1p P1D VSS switch
XS1F1P xint1_m1p xint1_b1p P2D VSS switch
XS1H1P REFN xint1_m1p D1 VSS switch
XS1L1P REFP xint1_m1p VDD D1 switch
XS1R2P VCM xint1_b2p P1D VSS switch
XS1F2P xint1_m2p xint1_b2p P2D VSS switch
XS1H2P REFN xint1_m2p D2 VSS switch
XS1L2P REFP xint1_m2p VDD D2 switch
XS1R3P VCM xint1_b3p P1D VSS switch
XS1F3P xint1_m3p xint1_b3p P2D VSS switch
XS1H3P REFN xint1_m3p D3 VSS switch
XS1L3P REFP xint1_m3p VDD D3 switch
XS1INP INN xint1_b4p P1D VSS switch
XS1F4P xint1_m4p xint1_b4p P2D VSS switch
XS1H4P REFN xint1_m4p D4 VSS switch
XS1L4P REFP xint1_m4p VDD D4 switch
XS1RFP VCM xint1_fp P1D VSS switch
XS1FFP REFN xint1_fp P2D VSS switch
C1B0N xint1_topn xint1_b0n 26.645f
C1B1N xint1_topn xint1_b1n 53.29f
C1B2N xint1_topn xint1_b2n 106.58f
C1B3N xint1_topn xint1_b3n 213.16f
C1B4N xint1_topn xint1_b4n 426.32f
C1FN xint1_topn xint1_fn 26.645f
XS1R0N VCM xint1_b0n P1D VSS switch
XS1F0N xint1_m0n xint1_b0n P2D VSS switch
XS1H0N REFP xint1_m0n D0 VSS switch
XS1L0N REFN xint1_m0n VDD D0 switch
XS1R1N VCM xint1_b1n P1D VSS switch
XS1F1N xint1_m1n xint1_b1n P2D VSS switch
XS1H1N REFP xint1_m1n D1 VSS switch
XS1L1N REFN xint1_m1n VDD D1 switch
XS1R2N VCM xint1_b2n P1D VSS switch
XS1F2N xint1_m2n xint1_b2n P2D VSS switch
XS1H2N REFP xint1_m2n D2 VSS switch
XS1L2N REFN xint1_m2n VDD D2 switch
XS1R3N VCM xint1_b3n P1D VSS switch
XS1F3N xint1_m3n xint1_b3n P2D VSS switch
XS1H3N REFP xint1_m3n D3 VSS switch
XS1L3N REFN xint1_m3n VDD D3 switch
XS1INN INP xint1_b4n P1D VSS switch
XS1F4N xint1_m4n xint1_b4n P2D VSS switch
XS1H4N REFP xint1_m4n D4 VSS switch
XS1L4N REFN xint1_m4n VDD D4 switch
XS1RFN VCM xint1_fn P1D VSS switch
XS1FFN REFP xint1_fn P2D VSS switch

* INTEGRATOR 2: AMPLIFIER OF GAIN 1E7 AND 1.6 GHZ UNITY GAIN ON 1 PF
G2P VCM X2P xint2_sump xint2_sumn 0.01
G2N VCM X2N xint2_sumn xint2_sump 0.01
R2P X2P VCM 1e9
R2N X2N VCM 1e9
C2P X2P VCM 1p
C2N X2N VCM 1p
V2SINK xint2_sinkbias VSS 0.6
R2CMFB xint2_cmfb xint2_sinkbias 1meg
* top plates
XS2TOPP VCMI xint2_topp P1 VSS switch
XS2TOPN VCMI xint2_topn P1 VSS switch
XS2SERP xint2_topp xint2_sump P2 VSS switch
XS2SERN xint2_topn xint2_sumn P2 VSS switch
* reset: input plate to VCMI, output plate to VCM
XS2RSP VCMI xint2_sump RST VSS switch
XS2RSN VCMI xint2_sumn RST VSS switch
XS2RXP VCM X2N RST VSS switch
XS2RXN VCM X2P RST VSS switch
* Cs2 and Ci2, 8 units each: X1P on side N
C2IP xint2_sump X2N 213.16f
C2IN xint2_sumn X2P 213.16f
C2SP xint2_topp xint2_bsp 213.16f
C2SN xint2_topn xint2_bsn 213.16f
XS2INP X1N xint2_bsp P1D VSS switch
XS2INN X1P xint2_bsn P1D VSS switch
XS2COMP VCM xint2_bsp P2D VSS switch
XS2COMN VCM xint2_bsn P2D VSS switch
.ends
