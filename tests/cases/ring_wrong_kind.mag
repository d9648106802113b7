magic
tech sky130A
timestamp 1797784864
<< checkpaint >>
rect -747 -732 762 832
<< nwell >>
rect -117 137 132 202
rect -117 -37 -52 137
rect 67 -37 132 137
rect -117 -102 132 -37
<< nmos >>
rect 0 0 15 100
<< ndiff >>
rect -29 0 0 100
rect 15 0 44 100
<< nsubdiff >>
rect -99 155 114 184
rect -99 -55 -70 155
rect 85 -55 114 155
rect -99 -84 114 -55
<< poly >>
rect 0 100 15 113
rect 0 -13 15 0
<< end >>
