* guard_ring_n with a port the layout lacks
.subckt guard_ring_n VDD VSS
.ends
