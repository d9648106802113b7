magic
tech sky130A
timestamp 1797784864
<< nmos >>
rect 0 0 15 42
<< ndiff >>
rect -29 0 0 42
rect 15 0 44 42
<< poly >>
rect 0 -13 15 0
rect 0 42 15 60
<< polycont >>
rect -1 60 16 77
<< locali >>
rect -9 52 24 200
<< viali >>
rect -1 175 16 192
<< metal1 >>
rect -7 169 22 1000
<< labels >>
rlabel metal1 -7 986 22 1000 0 WIRE
<< end >>
