magic
tech sky130A
magscale 1 2
timestamp 1797784864
<< checkpaint >>
rect -1458 -1428 1488 1628
<< nmos >>
rect 0 0 30 200
<< ndiff >>
rect -58 0 0 200
rect 30 0 88 200
<< psubdiff >>
rect -198 310 14 368
rect 15 310 228 368
rect -198 -110 -140 310
rect 170 -110 228 310
rect -198 -168 228 -110
<< poly >>
rect 0 200 30 226
rect 0 -26 30 0
<< labels >>
flabel poly s 0 200 30 226 0 FreeSans 80 0 0 0 G
port 1 nsew signal input
rlabel psubdiff -198 -168 228 -110 0 VSUB
port 2 nsew ground bidirectional
<< end >>
