nookcell::guard_ring guard_ring_n nwell 10.0 8.0 0.5
nookcell::write guard_ring_n

nookcell::guard_ring guard_ring_n_wide nwell 40.0 24.0 1.2
nookcell::write guard_ring_n_wide

nookcell::guard_ring guard_ring_n_narrow nwell 0.5 0.3 0.29
nookcell::write guard_ring_n_narrow
