magic
tech sky130A
magscale 1 2
timestamp 1
<< metal4 >>
rect 200 -100 260
<< end >>
