magic
tech sky130A
timestamp 1797784864
<< nmos >>
rect 0 0 15 42
rect 200 0 215 42
<< ndiff >>
rect -29 0 0 42
rect 15 0 44 42
rect 171 0 200 42
rect 215 0 244 42
<< poly >>
rect 0 -13 15 0
rect 200 -13 215 0
rect 0 42 15 60
rect 200 42 215 60
<< polycont >>
rect -1 60 16 77
rect 199 60 216 77
<< locali >>
rect -9 52 24 200
rect 191 52 208 4000
<< viali >>
rect -1 175 16 192
<< metal1 >>
rect -7 169 22 6000
<< labels >>
rlabel metal1 -7 5986 22 6000 0 METAL
rlabel locali 191 3983 208 4000 0 LOCAL
<< end >>
