* guard_ring_n with its port renamed
.subckt guard_ring_n VDDX
.ends
