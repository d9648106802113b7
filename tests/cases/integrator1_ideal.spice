* integrator1 with ideal capacitors, switches and amplifier
* The MSB group samples the input in phi1 as in netlist/integrator1.spice.
* SINKBIAS and CMFB only give the transfer bench the nodes that it seeds,
* because the amplifier holds its outputs about VCM by itself.
* A switch of 100 ohm on and 1e12 ohm off, on above 0.9 V of control. It
* turns smoothly, so that the solver keeps its tolerances through the
* edges, and its off state must leak no more than this, because 1.5e-10 S
* put 4e-6 on the gain.
.subckt switch A B CP CN
BSW A B I = V(A,B) * (1e-12 + 1e-2 / (1 + exp(-40 * (V(CP,CN) - 0.9))))
.ends

.subckt integrator1 INP INN X1P X1N REFP REFN VCM VCMI D0 D1 D2 D3 D4 P1 P1B P1D P1DB P2 P2B P2D P2DB RST VDD VSS

* AMPLIFIER: GAIN 1E7 AND 1.6 GHZ UNITY GAIN ON 1 PF
GXP VCM X1P SUMP SUMN 0.01
GXN VCM X1N SUMN SUMP 0.01
ROP X1P VCM 1e9
RON X1N VCM 1e9
COP X1P VCM 1p
CON X1N VCM 1p
VSINK SINKBIAS VSS 0.6
RCMFB CMFB SINKBIAS 1meg

* CAPACITORS, UNIT 26.645 FF
CB0P TOPP B0P 26.645f
CB1P TOPP B1P 53.29f
CB2P TOPP B2P 106.58f
CB3P TOPP B3P 213.16f
CB4P TOPP B4P 426.32f
CFP TOPP FP 26.645f
CB0N TOPN B0N 26.645f
CB1N TOPN B1N 53.29f
CB2N TOPN B2N 106.58f
CB3N TOPN B3N 213.16f
CB4N TOPN B4N 426.32f
CFN TOPN FN 26.645f
CIP SUMP X1N 852.64f
CIN SUMN X1P 852.64f

* TOP PLATES
XSTOPP VCMI TOPP P1 VSS switch
XSTOPN VCMI TOPN P1 VSS switch
XSSERP TOPP SUMP P2 VSS switch
XSSERN TOPN SUMN P2 VSS switch

* MSB GROUP: INPUT IN PHI1, INP ON SIDE N
XSINP INN B4P P1D VSS switch
XSINN INP B4N P1D VSS switch

* OTHER BITS AND THE FIXED UNIT AT VCM IN PHI1
XSR0P VCM B0P P1D VSS switch
XSR1P VCM B1P P1D VSS switch
XSR2P VCM B2P P1D VSS switch
XSR3P VCM B3P P1D VSS switch
XSRFP VCM FP P1D VSS switch
XSR0N VCM B0N P1D VSS switch
XSR1N VCM B1N P1D VSS switch
XSR2N VCM B2N P1D VSS switch
XSR3N VCM B3N P1D VSS switch
XSRFN VCM FN P1D VSS switch

* PHI2: A SET BIT TAKES REFN ON SIDE P AND REFP ON SIDE N
XSF0P M0P B0P P2D VSS switch
XSF1P M1P B1P P2D VSS switch
XSF2P M2P B2P P2D VSS switch
XSF3P M3P B3P P2D VSS switch
XSF4P M4P B4P P2D VSS switch
XSF0N M0N B0N P2D VSS switch
XSF1N M1N B1N P2D VSS switch
XSF2N M2N B2N P2D VSS switch
XSF3N M3N B3N P2D VSS switch
XSF4N M4N B4N P2D VSS switch
XSH0P REFN M0P D0 VSS switch
XSH1P REFN M1P D1 VSS switch
XSH2P REFN M2P D2 VSS switch
XSH3P REFN M3P D3 VSS switch
XSH4P REFN M4P D4 VSS switch
XSL0P REFP M0P VDD D0 switch
XSL1P REFP M1P VDD D1 switch
XSL2P REFP M2P VDD D2 switch
XSL3P REFP M3P VDD D3 switch
XSL4P REFP M4P VDD D4 switch
XSH0N REFP M0N D0 VSS switch
XSH1N REFP M1N D1 VSS switch
XSH2N REFP M2N D2 VSS switch
XSH3N REFP M3N D3 VSS switch
XSH4N REFP M4N D4 VSS switch
XSL0N REFN M0N VDD D0 switch
XSL1N REFN M1N VDD D1 switch
XSL2N REFN M2N VDD D2 switch
XSL3N REFN M3N VDD D3 switch
XSL4N REFN M4N VDD D4 switch
XSFFP REFN FP P2D VSS switch
XSFFN REFP FN P2D VSS switch

* RESET: INPUT PLATE TO VCMI, OUTPUT PLATE TO VCM
XSRSP VCMI SUMP RST VSS switch
XSRSN VCMI SUMN RST VSS switch
XSRXP VCM X1N RST VSS switch
XSRXN VCM X1P RST VSS switch
.ends
