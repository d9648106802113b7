magic
tech sky130A
timestamp 1797784864
<< checkpaint >>
rect -659 -643 774 743
<< nmos >>
rect 0 0 15 100
rect 100 0 115 100
<< ndiff >>
rect -29 0 0 100
rect 15 0 44 100
rect 71 0 100 100
rect 115 0 144 100
<< poly >>
rect 0 100 15 113
rect 100 100 115 113
rect 0 -13 15 0
rect 100 -13 115 0
<< end >>
