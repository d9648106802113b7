magic
tech sky130A
timestamp 1797784864
<< nbase >>
rect 0 0 300 300
<< pdiff >>
rect 100 100 200 200
<< nsubdiff >>
rect 20 260 280 280
rect 20 40 40 260
rect 260 40 280 260
rect 20 20 280 40
<< psubdiff >>
rect -60 340 360 360
rect -60 -40 -40 340
rect 340 -40 360 340
rect -60 -60 360 -40
<< end >>
