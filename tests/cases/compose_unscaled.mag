magic
tech sky130A
timestamp 1
<< metal3 >>
rect 0 0 80 400
<< metal4 >>
rect 200 -100 260 300
<< labels >>
rlabel metal3 0 0 80 400 0 A
port 1 nsew signal input
use compose_sub compose_sub_0
timestamp 1
transform 0 -1 1000 1 0 0
box 0 0 100 50
<< end >>
