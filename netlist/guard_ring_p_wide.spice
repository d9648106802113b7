* guard_ring_p_wide
.subckt guard_ring_p_wide VSS
.ends
