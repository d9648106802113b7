magic
tech sky130A
magscale 1 4
timestamp 1
<< metal3 >>
rect 0 0 80 400
<< end >>
