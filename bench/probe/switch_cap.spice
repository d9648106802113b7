nookcell probe switch_cap: LVT transmission gate on-resistance and terminal capacitance

.include corner.spice

* DIFFUSION GEOMETRY
* Even finger counts put the drain on the inner strips. The probed terminal
* is always the drain, so it sees the smaller junction.
.param diffusion_length = 0.29
.func drain_strips(nf) {floor((nf + 1)/2)}
.func source_strips(nf) {floor((nf + 2)/2)}
.func drain_area(w, nf) {drain_strips(nf)*w/nf*diffusion_length}
.func source_area(w, nf) {source_strips(nf)*w/nf*diffusion_length}
.func drain_perimeter(w, nf) {2*drain_strips(nf)*(w/nf + diffusion_length)}
.func source_perimeter(w, nf) {2*source_strips(nf)*(w/nf + diffusion_length)}

* TRANSMISSION GATE
* pfet_01v8_lvt has no model below L = 0.35 um, so the PMOS is drawn at 0.35.
.subckt transmission_gate terminal other gate_n gate_p vdd width_n=2 width_p=4 fingers_n=1 fingers_p=1
xn terminal gate_n other 0 sky130_fd_pr__nfet_01v8_lvt w={width_n} l=0.15 nf={fingers_n}
+ ad={drain_area(width_n, fingers_n)} as={source_area(width_n, fingers_n)}
+ pd={drain_perimeter(width_n, fingers_n)} ps={source_perimeter(width_n, fingers_n)} mult=1 m=1
xp terminal gate_p other vdd sky130_fd_pr__pfet_01v8_lvt w={width_p} l=0.35 nf={fingers_p}
+ ad={drain_area(width_p, fingers_p)} as={source_area(width_p, fingers_p)}
+ pd={drain_perimeter(width_p, fingers_p)} ps={source_perimeter(width_p, fingers_p)} mult=1 m=1
.ends transmission_gate

vdd vdd 0 {supply}
vgate_n gate_n 0 {supply}
vgate_p gate_p 0 0

* reference gate, 2 um NMOS and 4 um PMOS in one finger each
vterminal_reference terminal_reference 0 0.8 ac 1
vother_reference other_reference 0 0.8
xreference terminal_reference other_reference gate_n gate_p vdd transmission_gate

* SIZED GATE
* The kit splits channel charge differently when drain and source swap, and
* at exactly zero VDS rounding noise picks the orientation. Two copies are
* therefore biased 1 mV apart in opposite directions and averaged.
vterminal_above terminal_above 0 0.8 ac 1
vother_above other_above 0 0.799
xabove terminal_above other_above gate_n gate_p vdd transmission_gate
+ width_n=80 fingers_n=20 width_p=72 fingers_p=16

vterminal_below terminal_below 0 0.8 ac 1
vother_below other_below 0 0.801
xbelow terminal_below other_below gate_n gate_p vdd transmission_gate
+ width_n=80 fingers_n=20 width_p=72 fingers_p=16

.control
op
let supply_level = v(vdd)
set supply = $&supply_level
let width_n = @m.xabove.xn.msky130_fd_pr__nfet_01v8_lvt[w]*1e6
let width_p = @m.xabove.xp.msky130_fd_pr__pfet_01v8_lvt[w]*1e6
print width_n width_p

foreach level 800 1100
  alter vterminal_reference dc = $level/1000
  alter vother_reference dc = $level/1000
  alter vterminal_above dc = $level/1000
  alter vother_above dc = ($level - 1)/1000
  alter vterminal_below dc = $level/1000
  alter vother_below dc = ($level + 1)/1000

  alter vgate_n dc = $supply
  alter vgate_p dc = 0
  ac lin 1 1meg 1meg
  let admittance = -(i(vterminal_above) + i(vterminal_below))/2
  let ron_reference_{$level}mv = 1/real(-i(vterminal_reference))
  let ron_{$level}mv = 1/real(admittance)
  let cap_on_{$level}mv_pf = imag(admittance)/(2*pi*1e6)*1e12
  print ron_reference_{$level}mv ron_{$level}mv cap_on_{$level}mv_pf

  alter vgate_n dc = 0
  alter vgate_p dc = $supply
  ac lin 1 1meg 1meg
  let admittance = -(i(vterminal_above) + i(vterminal_below))/2
  let cap_off_{$level}mv_pf = imag(admittance)/(2*pi*1e6)*1e12
  print cap_off_{$level}mv_pf
end
.endc

.end
