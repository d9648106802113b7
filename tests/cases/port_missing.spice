* guard_ring_n without its port
.subckt guard_ring_n
.ends
