* ota2
.subckt ota2 INP INN OUTP OUTN CMFB SINKBIAS VDD VSS
XBIAS VDD VSS VBN VCN VBP VCP cgm_bias
* LOCAL BIAS: PMOS BOOST OFF VBP INTO THE NMOS MIRROR
XBA SINKBIAS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=32
XDBOOST VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=4
* NMOS MIRROR: LOCAL DIODE, SINKS, THE FEEDS OF THE PMOS DIODE AND THE CASCODE BIAS
XN0 XN0 SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2
XNA NA SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=6
XNB NB SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=6
XNF XNF SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2
XCN0 SINKBIAS VCN XN0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2
XCNA OUTN VCN NA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=6
XCNB OUTP VCN NB VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=6
XCNF BP VCN XNF VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2
XNC XNC SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2
XCNC PCASCODE VCN XNC VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=4
* SINKS ON CMFB, UNDER THE SAME CASCODES
XKA NA CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=11.0 l=1 m=4
XKB NB CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=11.0 l=1 m=4
XDK VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=11.0 l=1 m=2
* CASCODE BIAS: DIODE OF THE CASCODES' LENGTH, FED BY THE NMOS MIRROR
XPC PCASCODE PCASCODE VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 m=1
XDPC VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 m=1
XDPCD PCASCODE VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.5 m=1
* PMOS MIRROR: LOCAL DIODE, SOURCES AND FOLDING CASCODES
XP0 XP0 BP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2
XPA FA BP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=18
XPB FB BP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=18
XCP0 BP PCASCODE XP0 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=2
XCPA OUTN PCASCODE FA VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=18
XCPB OUTP PCASCODE FB VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=18
XDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 m=4
* INPUT PAIR
XMA FA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16
XMB FB INN TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=16
XDPAIR TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4
* TAIL ON THE LOCAL BIAS
XT TAIL SINKBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=7.7 l=1 m=16
XDTAIL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=7.7 l=1 m=4
.ends
