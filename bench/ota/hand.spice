* ota operating point for the hand checks, schematic, tt, 27 C, 1.8 V
.include header.spice
.include ../../netlist/cgm_bias.spice
.include ../../netlist/ota.spice
.temp 27
vsupply vdd 0 1.8
vinp inp 0 dc 1.1 ac 0.5
vinn inn 0 dc 1.1 ac -0.5
cloadp outp 0 1.4p
cloadn outn 0 1.4p
* common-mode loop of the testbench
bcmfb cmfb 0 v = max(0, min(1.8, v(sinkbias) + (v(outp) + v(outn)) / 2 - 0.8))
xota inp inn outp outn cmfb sinkbias vdd 0 ota
.control
op
let gm1 = @m.xota.xma.msky130_fd_pr__nfet_01v8[gm]
let gds_pair = @m.xota.xma.msky130_fd_pr__nfet_01v8[gds]
let gds_source = @m.xota.xpa.msky130_fd_pr__pfet_01v8[gds]
let gm_cp = @m.xota.xcpa.msky130_fd_pr__pfet_01v8[gm] + @m.xota.xcpa.msky130_fd_pr__pfet_01v8[gmbs]
let gds_cp = @m.xota.xcpa.msky130_fd_pr__pfet_01v8[gds]
let gm_cn = @m.xota.xcna.msky130_fd_pr__nfet_01v8[gm] + @m.xota.xcna.msky130_fd_pr__nfet_01v8[gmbs]
let gds_cn = @m.xota.xcna.msky130_fd_pr__nfet_01v8[gds]
let gds_sink = @m.xota.xna.msky130_fd_pr__nfet_01v8[gds]
let rout_p = gm_cp / (gds_cp * (gds_source + gds_pair))
let rout_n = gm_cn / (gds_cn * gds_sink)
let rout = rout_p * rout_n / (rout_p + rout_n)
let cout = @m.xota.xcpa.msky130_fd_pr__pfet_01v8[cdd] + @m.xota.xcna.msky130_fd_pr__nfet_01v8[cdd]
let gm1_ms = gm1 * 1e3
let rout_p_mohm = rout_p / 1e6
let rout_n_mohm = rout_n / 1e6
let cout_pf = cout * 1e12
let gain_hand_db = 20 * log10(gm1 * rout)
let ugf_hand_mhz = gm1 / (2 * pi * (1.4e-12 + cout)) / 1e6
* step bench's integrating phase at tt: 3.5 um MiM units of 2 fF/um2 over
* sides grown by 0.15 um, the bench's fixed capacitances and the pair's gate
let unit = 2e-15 * 3.65 * 3.65
let c_input = 32 * unit + 0.40e-12 + @m.xota.xma.msky130_fd_pr__nfet_01v8[cgg]
let c_feedback = 32 * unit
let beta = c_feedback / (c_feedback + c_input)
let c_effective = 0.41e-12 + cout + c_feedback * (1 - beta)
let tau_hand_ns = c_effective / (beta * gm1) * 1e9
let cgg_pair_pf = @m.xota.xma.msky130_fd_pr__nfet_01v8[cgg] * 1e12
echo "gm1_ms = $&gm1_ms"
echo "rout_p_mohm = $&rout_p_mohm"
echo "rout_n_mohm = $&rout_n_mohm"
echo "cout_pf = $&cout_pf"
echo "gain_hand_db = $&gain_hand_db"
echo "ugf_hand_mhz = $&ugf_hand_mhz"
echo "cgg_pair_pf = $&cgg_pair_pf"
echo "beta = $&beta"
echo "tau_hand_ns = $&tau_hand_ns"
ac dec 50 1 10g
let gain = vdb(outp, outn)
meas ac gain_db find gain at=10
meas ac ugf_hz when gain=0
.endc
.end
