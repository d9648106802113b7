guard_ring_n VDD
= ends (
