magic
tech sky130A
timestamp 1797784864
<< checkpaint >>
rect -729 -714 744 814
use ring_closed  ring_closed_0
timestamp 1797784864
transform 1 0 0 0 1 0
box -99 -84 114 184
<< end >>
