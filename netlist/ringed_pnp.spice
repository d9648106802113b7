* ringed_pnp
.subckt ringed_pnp E B VSS VDD
XQ1 VSS B E sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
