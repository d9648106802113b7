magic
tech sky130A
timestamp 1797784864
<< nmos >>
rect 400 0 415 42
rect 0 0 15 42
<< ndiff >>
rect 371 0 400 42
rect 415 0 444 42
rect -29 0 0 42
rect 15 0 44 42
rect 100 100 129 129
<< ndiffc >>
rect 106 106 123 123
<< poly >>
rect 400 -13 415 0
rect 400 42 415 60
rect 0 -13 15 0
rect 0 42 15 60
<< polycont >>
rect 399 60 416 77
rect -1 60 16 77
<< locali >>
rect 391 52 424 200
rect -9 52 24 200
rect 24 100 129 129
<< viali >>
rect 399 175 416 192
rect -1 175 16 192
<< metal1 >>
rect 393 169 422 10000
rect -7 169 22 30000
<< labels >>
rlabel metal1 393 9986 422 10000 0 LONG
rlabel metal1 -7 29986 22 30000 0 TIED
<< end >>
