* ringed_pnp_small
.subckt ringed_pnp_small E B VSS VDD
XQ1 VSS B E sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends
