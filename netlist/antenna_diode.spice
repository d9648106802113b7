* antenna_diode
.subckt antenna_diode A VSS
XD VSS A sky130_fd_pr__diode_pw2nd_05v5 area=0.7056 perim=3.36
.ends
