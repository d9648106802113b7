magic
tech sky130A
timestamp 1797784864
<< nmos >>
rect 0 0 15 42
<< ndiff >>
rect -29 0 0 42
rect 15 0 44 42
rect 10950 598 10991 639
<< ndiffc >>
rect 10962 610 10979 627
<< poly >>
rect 0 -13 15 0
rect 0 42 15 60
<< polycont >>
rect -1 60 16 77
<< locali >>
rect -9 52 24 200
rect 10950 600 10990 990
<< viali >>
rect -1 175 16 192
rect 10962 950 10979 967
<< metal1 >>
rect -20 160 40 240
rect 9940 160 10000 240
rect 10940 930 11000 990
<< via1 >>
rect -5 185 25 215
rect 9955 185 9985 215
rect 10955 945 10985 975
<< metal2 >>
rect -20 160 10000 240
rect 10940 930 11000 990
<< via2 >>
rect 9955 185 9985 215
rect 10955 945 10985 975
<< metal3 >>
rect 9940 160 10000 1000
rect 9940 940 11000 1000
<< labels >>
rlabel metal3 10940 940 11000 1000 0 TIED
<< end >>
