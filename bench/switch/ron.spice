nookcell switch_ron: on-resistance and terminal capacitance of one extracted switch

* header.spice holds the corner's models, .temp and the supply; dut.spice
* wraps the extracted cell as dut and names one active NMOS finger whose
* drain is A
.include header.spice
.include dut.spice

vdd vdd 0 {supply}
vck ck 0 {supply}
vckb ckb 0 0
vlevel level 0 0.8

* TERMINAL A DRIVEN
* The kit splits the channel charge by the sign of VDS, so each terminal
* is measured in two copies whose other terminal sits 1 mV below and 1 mV
* above it, and the two are averaged.
va_below a_below level dc 0 ac 1
vb_below level b_below dc 1m
xa_below a_below b_below ck ckb vdd 0 dut
va_above a_above level dc 0 ac 1
vb_above b_above level dc 1m
xa_above a_above b_above ck ckb vdd 0 dut

* TERMINAL B DRIVEN
vbb_below bb_below level dc 0 ac 1
vab_below level ab_below dc 1m
xb_below ab_below bb_below ck ckb vdd 0 dut
vbb_above bb_above level dc 0 ac 1
vab_above ab_above level dc 1m
xb_above ab_above bb_above ck ckb vdd 0 dut

* BOTH TERMINALS DRIVEN
* What a conducting switch adds to the node it joins. With the other
* terminal held, the on-capacitance of one terminal also takes in some of
* the far side through the channel and the wire resistance.
vboth both level dc 0 ac 1
xboth both both ck ckb vdd 0 dut

.control
op
let supply_level = v(vdd)
set supply = "$&supply_level"
alter vck dc = $supply
alter vckb dc = 0

* RESISTANCE
* DC, from the 1 mV across each copy that drives A, in 10 mV steps
dc vlevel 0.3 1.3 0.01
let level = v(level)
let ron = 2e-3 / (-i(va_below) + i(va_above))
let index = 0
while index < length(ron)
  let point_level = level[index]
  let point_ron = ron[index]
  echo "resistance level=$&point_level ron=$&point_ron"
  let index = index + 1
end

* CAPACITANCE
* From the imaginary part of each terminal's admittance at 1 MHz, on and
* off, with the operating point of one NMOS finger for the hand check
foreach level 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30
  alter vlevel dc = $level
  alter vck dc = $supply
  alter vckb dc = 0
  op
  let vth = @m.xa_below.x1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[vth]
  let vgs = @m.xa_below.x1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[vgs]
  let vds = @m.xa_below.x1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[vds]
  let gm = @m.xa_below.x1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds = @m.xa_below.x1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[gds]
  let weff = @m.xa_below.x1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[weff]
  let leff = @m.xa_below.x1.{$finger}.msky130_fd_pr__nfet_01v8_lvt[leff]
  echo "device level=$level vth=$&vth vgs=$&vgs vds=$&vds gm=$&gm gds=$&gds weff=$&weff leff=$&leff"

  ac lin 1 1meg 1meg
  let cap_a = imag(-i(va_below) - i(va_above)) / (4 * pi * 1e6)
  let cap_b = imag(-i(vbb_below) - i(vbb_above)) / (4 * pi * 1e6)
  let cap_both = imag(-i(vboth)) / (2 * pi * 1e6)
  set point = "cap_a_on=$&cap_a cap_b_on=$&cap_b cap_both_on=$&cap_both"
  alter vck dc = 0
  alter vckb dc = $supply
  ac lin 1 1meg 1meg
  let cap_a = imag(-i(va_below) - i(va_above)) / (4 * pi * 1e6)
  let cap_b = imag(-i(vbb_below) - i(vbb_above)) / (4 * pi * 1e6)
  echo "capacitance level=$level $point cap_a_off=$&cap_a cap_b_off=$&cap_b"
end
echo "switch_ron done"
.endc

.end
