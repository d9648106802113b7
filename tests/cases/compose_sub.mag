magic
tech sky130A
magscale 1 2
timestamp 1
<< mimcap >>
rect 0 0 100 50
<< metal1 >>
rect 0 0 10 10
<< end >>
