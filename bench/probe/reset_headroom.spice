nookcell probe reset_headroom: input pair tail headroom after a reset

.include corner.spice

* INPUT PAIR
vdrain_p drain_p 0 {supply - 0.4}
vdrain_n drain_n 0 {supply - 0.4}
vcmi gate 0 1.1
xinp drain_p gate tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 mult=1 m=1
xinn drain_n gate tail 0 sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 mult=1 m=1

* TAIL MIRROR
* 21 uA, because the tail runs at a lower VDS than the reference and loses about 5 %
ibench 0 mirror 21u
xreference mirror mirror 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=1 m=1
vtail tail tail_drain 0
xtail tail_drain mirror 0 0 sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 mult=4 m=4

.control
* 1.1 V runs first, so its plot is op1
foreach level 1100 960 800
  alter vcmi dc = $level/1000
  op

  let tail_vds_{$level}mv = v(tail)
  let tail_vdsat_{$level}mv = @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_margin_{$level}mv = v(tail) - @m.xtail.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_current_{$level}mv = i(vtail)
  let tail_fraction_{$level}mv = i(vtail) / op1.tail_current_1100mv
  let gm_side_{$level}mv = @m.xinp.msky130_fd_pr__nfet_01v8[gm]
  let gm_id_side_{$level}mv = @m.xinp.msky130_fd_pr__nfet_01v8[gm] / @m.xinp.msky130_fd_pr__nfet_01v8[id]
  print tail_vds_{$level}mv tail_vdsat_{$level}mv tail_margin_{$level}mv
  print tail_current_{$level}mv tail_fraction_{$level}mv gm_side_{$level}mv gm_id_side_{$level}mv
end
.endc

.end
