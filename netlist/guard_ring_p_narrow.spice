* guard_ring_p_narrow
.subckt guard_ring_p_narrow VSS
.ends
