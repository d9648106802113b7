magic
tech sky130A
timestamp 1797784864
<< locali >>
rect 0 0 17 100
<< viali >>
rect 0 0 17 17
<< metal1 >>
rect -6 -6 23 10000
<< labels >>
rlabel metal1 -6 9986 23 10000 0 WIRE
<< end >>
