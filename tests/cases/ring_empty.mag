magic
tech sky130A
timestamp 1797784864
<< checkpaint >>
rect -729 -714 744 814
<< psubdiff >>
rect -99 155 114 184
rect -99 -55 -70 155
rect 85 -55 114 155
rect -99 -84 114 -55
<< labels >>
rlabel psubdiff -99 -84 114 -55 0 VSUB
port 1 nsew ground bidirectional
<< end >>
