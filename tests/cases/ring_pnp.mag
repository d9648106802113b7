magic
tech sky130A
timestamp 1797784864
<< checkpaint >>
rect -727 -727 795 795
<< nwell >>
rect -97 68 165 165
rect -97 0 0 68
rect 68 0 165 68
rect -97 -97 165 0
<< nbase >>
rect 0 0 68 68
<< pdiff >>
rect 17 17 51 51
<< nsubdiff >>
rect -79 118 147 147
rect -79 -50 -50 118
rect 118 -50 147 118
rect -79 -79 147 -50
<< end >>
