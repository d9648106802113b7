magic
tech sky130A
timestamp 1797784864
<< checkpaint >>
rect -729 -714 744 814
<< nmos >>
rect 0 0 15 100
<< ndiff >>
rect -29 0 0 100
rect 15 0 44 100
<< psubdiff >>
rect -99 155 114 184
rect -99 -55 -70
rect 85 -55 114 155
rect -99 -84 114 -55
<< poly >>
rect 0 100 15 113
rect 0 -13 15 0
<< labels >>
flabel poly s 0 100 15 113 0 FreeSans 40 0 0 0 G
port 1 nsew signal input
rlabel psubdiff -99 -84 114 -55 0 VSUB
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX -99 -84 114 184
<< end >>
