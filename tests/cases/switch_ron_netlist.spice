* switch_input, extracted by Magic
.subckt switch_input A B CK CKB VDD VSS
X0 A__label4xt20 CK__label2xt0 B__label5xt14 VSS__label0xt7 sky130_fd_pr__nfet_01v8_lvt ad=1.225 pd=5.49 as=1.225 ps=5.49 w=5 l=0.15
X1 A CKB B VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.35
X2 A VSS A VSS sky130_fd_pr__nfet_01v8_lvt ad=2.45 pd=10.98 as=9.8 ps=43.92 w=5 l=0.15
X3 A VDD A VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=10.36 as=14.4 ps=82.88 w=10 l=0.35
X5 B CKB A VDD sky130_fd_pr__pfet_01v8_lvt ad=1.8 pd=10.36 as=1.8 ps=10.36 w=10 l=0.35
X6 B CK A VSS sky130_fd_pr__nfet_01v8_lvt ad=1.225 pd=5.49 as=1.225 ps=5.49 w=5 l=0.15
Rw0 A A__label4xt20 3.8
.ends switch_input
