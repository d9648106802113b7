* guard_ring_p
.subckt guard_ring_p VSS
.ends
