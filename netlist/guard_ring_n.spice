* guard_ring_n
.subckt guard_ring_n VDD
.ends
