* guard_ring_n_narrow
.subckt guard_ring_n_narrow VDD
.ends
