magic
tech sky130A
magscale 1 2
timestamp 1
use compose_sub compose_sub_0
timestamp 1
box 0 0 100 50
<< end >>
