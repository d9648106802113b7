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
rect -70 155 114 184
rect -99 -55 -70 155
rect 85 -55 114 155
rect -99 -84 85 -55
<< poly >>
rect 0 100 15 113
rect 0 -13 15 0
<< end >>
