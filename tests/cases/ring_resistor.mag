magic
tech sky130A
timestamp 1797784864
<< xpolyres >>
rect 0 0 69 200
<< xpolycontact >>
rect 0 -216 69 0
rect 0 200 69 416
<< psubdiff >>
rect -110 476 179 505
rect -110 -247 -81 476
rect 150 -247 179 476
rect -110 -276 179 -247
<< end >>
