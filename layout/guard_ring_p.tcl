nookcell::guard_ring guard_ring_p ptap 10.0 8.0 0.5
nookcell::write guard_ring_p

nookcell::guard_ring guard_ring_p_wide ptap 40.0 24.0 1.2
nookcell::write guard_ring_p_wide

nookcell::guard_ring guard_ring_p_narrow ptap 0.5 0.3 0.29
nookcell::write guard_ring_p_narrow
