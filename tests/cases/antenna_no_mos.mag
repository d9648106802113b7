magic
tech sky130A
timestamp 1797784864
<< metal1 >>
rect 0 0 29 10000
<< labels >>
rlabel metal1 0 9986 29 10000 0 WIRE
<< end >>
