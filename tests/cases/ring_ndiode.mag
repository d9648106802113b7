magic
tech sky130A
timestamp 1797784864
<< ndiode >>
rect 0 0 84 84
<< end >>
