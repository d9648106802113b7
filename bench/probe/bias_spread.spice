nookcell probe bias_spread: K = 4 beta-multiplier current across corners

.include corner.spice

* RESISTOR TEMPERATURE COEFFICIENTS
* ngspice drops tc1 and tc2 on the kit's res_xhigh_po body because the body
* is an expression-valued resistor. The body length is scaled here instead,
* as bench/resistor_tc.tcl does, because the probe takes its length from a
* parameter. tc1 follows the corner's sheet resistance as the kit's does.
.param length_resistor = 4.76
.param tc1_body = {-1.47e-3 - 5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}
.param tc_factor = {1 + tc1_body*(temperature - 25) + 2.7e-6*(temperature - 25)*(temperature - 25)}
.param length_resistor_tc = {0.0592 + (length_resistor - 0.0592)*tc_factor}

* BETA-MULTIPLIER CORE
.subckt beta_core vdd width_unit=1 width_mirror=4 length_res=4.76
xmirror_unit branch gate_p vdd vdd sky130_fd_pr__pfet_01v8 w={width_mirror} l=1 nf=1
+ ad={0.29*width_mirror} as={0.29*width_mirror} pd={2*(width_mirror + 0.29)} ps={2*(width_mirror + 0.29)} mult=1 m=1
xmirror_diode gate_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w={width_mirror} l=1 nf=1
+ ad={0.29*width_mirror} as={0.29*width_mirror} pd={2*(width_mirror + 0.29)} ps={2*(width_mirror + 0.29)} mult=1 m=1
vbranch branch gate_n 0
xunit gate_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w={width_unit} l=1 nf=1
+ ad={0.29*width_unit} as={0.29*width_unit} pd={2*(width_unit + 0.29)} ps={2*(width_unit + 0.29)} mult=1 m=1
xwide gate_p gate_n source 0 sky130_fd_pr__nfet_01v8 w={width_unit} l=1 nf=1
+ ad={0.29*width_unit} as={0.29*width_unit} pd={2*(width_unit + 0.29)} ps={2*(width_unit + 0.29)} mult=4 m=4
vres source source_res 0
xres source_res 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l={length_res} mult=1

* start-up, released once the replica sinks more than the weak pull-up
xpullup sense 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
xreplica sense gate_n 0 0 sky130_fd_pr__nfet_01v8 w={width_unit} l=1 nf=1
+ ad={0.29*width_unit} as={0.29*width_unit} pd={2*(width_unit + 0.29)} ps={2*(width_unit + 0.29)} mult=1 m=1
xkick gate_p sense 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1 m=1
.ends beta_core

vdd vdd 0 {supply}

* narrow pair, sized for about 13 uA at tt
xnarrow_plain vdd beta_core width_unit=0.5 width_mirror=8 length_res={length_resistor}
xnarrow_tc vdd beta_core width_unit=0.5 width_mirror=8 length_res={length_resistor_tc}

* wide pair, near weak inversion
xwide_plain vdd beta_core width_unit=16 width_mirror=4 length_res={length_resistor}
xwide_tc vdd beta_core width_unit=16 width_mirror=4 length_res={length_resistor_tc}

.control
op

foreach core narrow_plain narrow_tc wide_plain wide_tc
  let ibranch_{$core} = i(v.x{$core}.vbranch)
  let gm_{$core} = @m.x{$core}.xunit.msky130_fd_pr__nfet_01v8[gm]
  let resistance_{$core} = v(x{$core}.source) / i(v.x{$core}.vres)
  print ibranch_{$core} gm_{$core} resistance_{$core}

  let branch = ibranch_{$core}
  let kick = @m.x{$core}.xkick.msky130_fd_pr__nfet_01v8[id]
  if branch < 1e-6
    echo "error: $core settled at zero current"
    quit 1
  end
  if kick > 1e-3*branch
    echo "error: $core start-up device still conducts"
    quit 1
  end
end
.endc

.end
