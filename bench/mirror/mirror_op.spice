* cascode_mirror, schematic, operating point for the hand calculation
.include header.spice
.include ../../netlist/cascode_mirror.spice
.temp 27

VDD vdd 0 1.8
IIN vdd in 27.5u
VC vc 0 1.15
VOUT out 0 1.2
XDUT in out vc 0 cascode_mirror

.control
foreach vout 0.6 1.2
  alter VOUT dc = $vout
  op
  let gm_cascode = @m.xdut.xc2.msky130_fd_pr__nfet_01v8[gm]
  let gmb_cascode = @m.xdut.xc2.msky130_fd_pr__nfet_01v8[gmbs]
  let gds_cascode = @m.xdut.xc2.msky130_fd_pr__nfet_01v8[gds]
  let gds_lower = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gds]
  let vds_lower = v(xdut.x2)
  let vds_input = v(xdut.x1)
  let id_lower = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
  let ratio_hand_pct = 100 * gds_lower * (vds_lower - vds_input) / id_lower
  let vdsat_lower = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[vdsat]
  let rout_hand_mohm = 1e-6 * (gm_cascode + gmb_cascode) / (gds_cascode * gds_lower)
  echo "vout = $vout"
  echo "gm_cascode = $&gm_cascode"
  echo "gmb_cascode = $&gmb_cascode"
  echo "gds_cascode = $&gds_cascode"
  echo "gds_lower = $&gds_lower"
  echo "vds_lower = $&vds_lower"
  echo "vds_input = $&vds_input"
  echo "id_lower = $&id_lower"
  echo "ratio_hand_pct = $&ratio_hand_pct"
  echo "vdsat_lower = $&vdsat_lower"
  echo "rout_hand_mohm = $&rout_hand_mohm"
end
.endc
.end
