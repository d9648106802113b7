* diode_p
.subckt diode_p D VDD
XD D D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XDUMMY VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
XDUMMYDRAIN D VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=1
.ends
