* ota
.subckt ota INP INN OUTP OUTN CMFB VDD VSS
XBIAS VDD VSS VBN VCN VBP VCP cgm_bias
* LOCAL BIAS: PMOS BOOST OFF VBP INTO THE NMOS MIRROR
XBA BN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=32
XDBOOST VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 m=2
* NMOS MIRROR: LOCAL DIODE, SINKS AND THE FEED OF THE PMOS DIODE
XN0 XN0 BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2
XNA NA BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=22
XNB NB BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=22
XNF XNF BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=4
XCN0 BN VCN XN0 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=2
XCNA OUTN VCN NA VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=22
XCNB OUTP VCN NB VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=22
XCNF BP VCN XNF VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=4
XDN VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 m=4
* PMOS MIRROR: LOCAL DIODE, SOURCES AND FOLDING CASCODES
XP0 XP0 BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4
XPA FA BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=40
XPB FB BP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=40
XCP0 BP VCP XP0 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4
XCPA OUTN VCP FA VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=40
XCPB OUTP VCP FB VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=40
XDP VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 m=4
* INPUT PAIR
XMA FA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 m=40
XMB FB INN TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 m=40
XDPAIR TAIL VSS TAIL VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 m=4
* TAIL, HALF ON THE LOCAL BIAS AND HALF ON THE CMFB INPUT
XTA TAIL BN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 m=16
XTB TAIL CMFB VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 m=16
XDTAIL VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 m=4
.ends
