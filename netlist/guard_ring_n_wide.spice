* guard_ring_n_wide
.subckt guard_ring_n_wide VDD
.ends
