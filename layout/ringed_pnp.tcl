nookcell::ringed_pnp ringed_pnp 3.40
nookcell::write ringed_pnp

nookcell::ringed_pnp ringed_pnp_small 0.68
nookcell::write ringed_pnp_small
