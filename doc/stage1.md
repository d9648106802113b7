# First stage design notes

The first stage is laid out and characterised (First stage below), and at the specification's points every binding row holds but sndr and sndr_mc, which signoff/pending lists (see First stage, Results). These notes hold the rules that its blocks and benches must follow where the plan left a gap, from the second review of the plan (see the design review, second table). Each rule names the probe that made its figures. The probes are `make probe-NAME`, outside CI, with decks in bench/probe/ and figures in build/probe/NAME/figures. They use representative devices, not the final cells.

## Timing

One period is 50 ns. The loop needs Y[n], which holds U[n], on the DAC before the first integrator starts to integrate, so Q1, the forming of E1, Q2 and the adder must all fit between the end of sampling and the rise of φ2. The plan's symmetric phases left about 1 ns for that, so we give the decisions their own interval.

| edge | time (ns) |
|---|---|
| P1 and P1D rise | 0 |
| P1 falls | 19.5 |
| P1D falls, U[n] is sampled, Q1 decides | 20.0 |
| E1 formed, Q2 decides, adder and DAC drivers settle | 20.0 to 28.0 |
| D[4:0] valid (1 ns setup) | 28.0 |
| P2 and P2D rise | 29.0 |
| P2 falls | 49.0 |
| P2D falls, D[4:0] may change after this | 49.5 |
| P1 of the next period rises | 50.0 |

- φ2 is 20 ns, which the settle rows already assume. Only the falling edges of the delayed phases are late, so each rises with its phase and the charge window of φ2 is the whole 20 ns (finding C3 of the design review). A delayed phase that rose 0.5 ns after its phase would leave 19.5 ns.
- φ1 shrinks to 19.5 ns. In it Cs2 samples x1 while the first OTA holds, so the settle bench must also report x1 settling onto Cs2 within 0.1% before P1 falls.
- Every stage1 bench drives the phases and D[4:0] with this timing, not with ideal instantaneous codes. The edges of the ideal phase sources take 0.1 ns.

## Reset

The first OTA's input sits at VCMI = 1.1 V and its output at VCM = 0.8 V, so each feedback capacitor holds 0.3 V of common mode. A reset that shorts Ci1 makes the OTA a follower and pulls its inputs to 0.8 V.

| input common mode | tail VDS - VDSAT | tail current | gm of one side |
|---|---|---|---|
| 0.80 V (shorted reset) | -62 mV | 67.5% | 0.58 mS |
| 0.96 V (first φ2 after release) | +56 mV | 96.3% | 0.78 mS |
| 1.10 V (normal) | +172 mV | 100% | 0.81 mS |

Probe reset_headroom, ss with res and cap high, -40 C, 1.62 V, a 24/0.5 um pair per side on a gm/ID = 12 tail.

Rule: in reset, the input plate of each feedback capacitor connects to VCMI and its output plate to VCM, in both integrators. The reset switches are LVT transmission gates like the others and count in the parasitic budget below. The DAC step test and the transfer test then start from the normal operating point.

## Bias spread and current

The measured spread of the bias cell is in the section above. The probe below came first and set the rule.

A constant-gm core sets gm by 1/R, so its current follows R and the temperature. With the kit's coefficients applied to the res_xhigh_po body, a K = 4 core near weak inversion moves its current 3.57 times between the lowest-current point (ss, res and cap high, -40 C, 1.62 V) and the highest (ff, res and cap low, 125 C, 1.98 V). Without them ngspice gives 2.37, close to the plan's 2.35.

| core | ratio without tc | ratio with tc | gm at ss, -40 C, with tc against without |
|---|---|---|---|
| 16/1 pair, 1.9 to 6.6 uA (gm/ID 22 at tt) | 2.37 | 3.57 | -15% |
| 0.5/1 pair, 5.5 to 37 uA (strong inversion) | 3.94 | 6.81 | -13% |

Probe bias_spread. The plan's spread of 2.8 took the resistor's change at the hot end only. At 3.57 the plan's 0.47 mA at the lowest-current point becomes 1.68 mA at the highest, over the 1.5 mA row. The probe takes tc1 of the body from the corner's sheet resistance (-2.62e-3/K with res high, -2.32e-3/K with res low). Its first run used the nominal -2.47e-3/K at every corner and read 3.61.

Rule: budget the current with the spread that the bias spread run measures, with the temperature coefficients applied, and hold the lowest-current total to 1.5 mA divided by that spread (0.42 mA at 3.57). The margin can come from smaller capacitors, a higher gm/ID, or a bias resistor whose temperature coefficient is flattened by a series piece of positive coefficient (the kit's n-well and n-diffusion resistors have tc1 near +1.4e-3/K).

## Bias cell

cgm_bias is the constant-gm bias that each OTA cell will hold. Its core is a K = 4 β-multiplier near weak inversion: an nfet_01v8 unit of 8/1 (M1, diode-connected through its cascode) against four units (M2) whose sources sit on the resistor, under a 1:1 pfet_01v8 mirror. The resistor is the 14.8 kΩ xhigh_resistor in series with the 15.1 kΩ nd_resistor, whose positive coefficient (tc1 = +1.42e-3/K) flattens the negative one of res_xhigh_po. Both NMOS branches of the core are cascoded with VCN, so the core current moves by 2% over the supply range, most of it from the plain PMOS mirror.

| port | function | tt, 27 C, 1.62 V | tt, 27 C, 1.98 V |
|---|---|---|---|
| VBN | NMOS current-source gate in the bias cell's geometry (unit 4/1 at about 1.7 uA), left unused by the OTAs | 0.615 V | 0.615 V |
| VCN | gate of the NMOS cascodes, from a diode at a quarter of the unit's W/L | 0.818 V | 0.821 V |
| VBP | PMOS current-source gate (unit 1.68/1 at about 1.7 uA), which each OTA's boost pair mirrors | 0.567 V | 0.926 V |
| VCP | gate for PMOS cascodes, from a diode at a sixth of the unit's W/L carrying twice its current; the OTAs make their own (see Cascode bias) | 0.135 V | 0.477 V |
| VDD, VSS | supply | | |

The voltages are from `make bias-spread` on the extracted cell (build/bias_spread/composite/tt_27_*/op.log).

Three PMOS outputs of the mirror feed the VBN diode, the VCN diode and the core's M1 side. An NMOS cascode mirror off VBN feeds the VCP diode at twice the unit and the start-up replica at four times. The start-up holds a node SENSE high through a weak PMOS whose gate is VCN, and SENSE turns on a kick device that pulls VBP down. In the zero-current state VCN is at 0 V, so the pull-up conducts and the kick starts the core. Once the bias runs, VCN lifts the pull-up's gate and the replica, sized to sink more than the pull-up can give at every corner, holds SENSE near 0 V (22 mV at ff, 125 C, 1.98 V in the schematic). The start-up then draws the pull-up's current, part of the 9.8 to 10.8 uA the cell takes at tt, 27 C.

| group | primitive | devices |
|---|---|---|
| core NMOS | cascode_mirror, 1:4, W 4, L 1, the output's sources split to the resistor | M1, M2 and their cascodes |
| VBN | cascode_mirror, outputs 2 and 4, W 2, L 1 | VBN diode, VCP sink, start-up replica |
| PMOS mirror | centroid_pair, W 0.42, L 1, ABBA | diode and output to M1 |
| PMOS branches | centroid_pair, W 0.42, L 1, ABBA | outputs to the VBN and VCN diodes |
| VCN and kick | centroid_pair, W 0.42, L 8, ABBA | VCN diode, start-up kick |
| VCP and pull-up | centroid_pair, W 0.42, L 6, ABBA | VCP diode, start-up pull-up |
| resistor | xhigh_resistor and nd_resistor | 2 segments and 4 segments, dummies at both sides |

Each group is a cell of its own in its own ring. `nookcell::compose` places them in three rows over the ports' channel (see the OTAs' Floorplan section) and joins their pins with met4 drops to met3 tracks. The cell is 92.1 x 39.1 um (3618 um²), as wide as the kick pair's row. It passes drc, lvs, pex, lef and rebuilt in `signoff run signoff/stage1.toml --only drc,lvs,pex,lef,rebuilt -j 3`, and `make ringcheck` finds its 106 devices enclosed.

### Spread

`make bias-spread` extracts the cell with `signoff extract`, scales every res_xhigh_po body with the procedure of the primitive notes for the corner's sheet resistance, and runs it at tt, ss (res and cap high) and ff (res and cap low), at -40, 27 and 125 C and 1.62 and 1.98 V. It runs again with each n-diffusion segment replaced by a res_xhigh_po segment of the same value (0.69 x 1.196 um). Each point starts from 0 V on a 1 us ramp and is read at 6 us, because the DC solver overflows in the res_xhigh_po body at some points. The tables are in build/bias_spread/report.md.

| resistor | core current, lowest point | core current, highest point | spread | temperature ratio times resistor ratio |
|---|---|---|---|---|
| xhigh_po and n-diffusion | 1.213 uA | 2.380 uA | 1.961 | 2.151 |
| xhigh_po only | 1.000 uA | 3.267 uA | 3.268 | 3.464 |

The lowest current falls at ss, -40 C, 1.62 V and the highest at ff, 125 C, 1.98 V in both runs, the points the plan names. The core device's gm is 31.2 uS at the lowest point and 40.1 uS at the highest. The hand column takes the current as T/R, with the resistance read as V(SR) over the core current at the two points. The simulated spreads are 9% and 6% under it, because n and the PMOS mirror also move with the corner.

At tt, 27 C the core carries 1.657 uA at 1.62 V and 1.687 uA at 1.98 V against n UT ln 4 / R = 1.560 and 1.575 uA with n = 1.3 and R = 29.87 and 29.59 kΩ. The 6% between them is the core's gm/ID of 21.5 /V, where the weak-inversion formula starts to read low.

With the composite resistor the current budget becomes 1.5 mA / 1.96 = 0.77 mA at the lowest-current point, against the 0.54 mA the plan holds, so the margin is 30%. The plan's 2.5 was an estimate from the coefficients alone.

### Start-up

The row bias_startup of stage1.toml runs bench/bias/startup.tcl on the extracted cell at the three corners, -40, 27 and 125 C, and 1.62 and 1.98 V. Every node starts at 0 V, VDD ramps in 1 us, and the bench reports the time from the end of the ramp until the core current (the sum over the extracted fingers of M1) stays within 1% of its value at 10 us. A run that ends at zero current or still leaves the band in its last microsecond fails. The locked startup row of the OTA will run the same script.

In `signoff run signoff/stage1.toml --only spec -j 3` on the cell in three rows the 18 points settle between 0.026 and 0.162 us after the ramp, the slowest at ss, -40 C, 1.62 V, against the 5 us row (0.028 to 0.196 us in one row). tests/bias.test checks the settling arithmetic on waveforms whose answer is known: a sample 1.01% off at 3 us sets 2.000 us and one 0.99% off does not, a run still moving in its last microsecond and one that ends at zero current fail, and a missing, garbled or short simulator output fails.

## OTAs

ota and ota2 are fully differential folded cascodes in nfet_01v8 and pfet_01v8, each with its own cgm_bias. An NMOS pair at L = 0.15 um runs near weak inversion into PMOS sources and PMOS folding cascodes, and NMOS cascoded sinks load the outputs. The whole tail is a mirror of the local NMOS bias, so the tail current, and with it gm1 and the slew current, is set by one mirror as the current table assumes. About a third of each sink's lower fingers take their gate from CMFB instead of the local bias, and they share the sink's cascode. The integrator's switched-capacitor CMFB drives that input and refreshes its capacitors between VCM and SINKBIAS, the gate of the other sink fingers, so the output common mode settles at VCM whatever the corner.

| port | function |
|---|---|
| INP, INN | inputs, at VCMI = 1.1 V |
| OUTP, OUTN | outputs, at VCM = 0.8 V; OUTP rises with INP |
| CMFB | gate of the split sinks, driven by the integrator's CMFB |
| SINKBIAS | gate of the other sinks and of the tail, the CMFB's refresh level |
| VDD, VSS | supply |

The benches close the common-mode loop with a testbench source that holds CMFB at SINKBIAS plus the output common mode's distance from VCM, which is what the switched-capacitor CMFB does in the steady state. The common mode then settles where the integrator's will.

### Input device

`make gm-id` runs bench/ota/gm_id.spice, one side of the pair at 80 uA, diode-connected, at ss with res and cap high, -40 C (build/ota/gm_id.txt).

| L (um) | W (um) | gm/ID (1/V) | gate capacitance | VGS |
|---|---|---|---|---|
| 0.15 | 100 | 23.5 | 63 fF | 0.690 V |
| 0.15 | 200 | 25.6 | 118 fF | 0.663 V |
| 0.15 | 400 | 27.7 | 223 fF | 0.637 V |
| 0.25 | 200 | 27.0 | 229 fF | 0.691 V |
| 0.25 | 400 | 28.2 | 437 fF | 0.666 V |
| 0.35 | 200 | 25.9 | 322 fF | 0.666 V |
| 0.5 | 200 | 24.9 | 463 fF | 0.665 V |
| 0.5 | 400 | 26.4 | 878 fF | 0.638 V |

For a given gm/ID, L = 0.15 um has about half the gate capacitance of L = 0.25 um, and the longer lengths only cost capacitance. We take 300 um a side at L = 0.15 um, about 26.6 at 80 uA and 0.17 pF. ota2 takes 80 um a side.

### Local bias and sizes

Each OTA makes its own bias in its own geometry, because the bias cell's 0.42 um pfet_01v8 fingers mirror poorly into wide ones:

- a boost pair of 32 pfet_01v8 fingers, 0.42 x 1 um like the bias cell's mirror, on VBP, which gives 8 times the core current (one unit),
- an NMOS cascode mirror in 8 x 1 um fingers whose diode takes that current, with the sinks, a feed into the PMOS diode (two units in ota, one in ota2) and a feed of one unit into the cascode bias diode as outputs,
- the split sinks, a centroid pair on CMFB whose drains join the sinks' cascode sources,
- a PMOS cascode mirror in 12 x 0.5 um fingers in ota and 6 x 0.5 um in ota2, at one unit a 12 um of width in both, whose diode takes the feed, with the two sources as outputs and the folding nodes on the join ports,
- the cascode bias, a `nookcell::diode` part of one pfet_01v8 finger of 1.3 x 0.5 um that drives PCASCODE, the gate of the PMOS cascodes,
- the tail, a centroid pair of 1 um long fingers with both halves on SINKBIAS.

The NMOS cascodes take VCN from the bias cell. Currents are in units of the NMOS diode's current.

| | ota | ota2 |
|---|---|---|
| input pair, a side | 40 fingers of 7.5 x 0.15 um | 16 fingers of 5 x 0.15 um |
| tail | 32 fingers of 8.8 x 1 um, 17.6 units | 16 fingers of 7.7 x 1 um, 7.7 units |
| PMOS source, a side | 20 fingers of 12 x 0.5 um, 20 units, input 2 fingers at 2 units | 18 fingers of 6 x 0.5 um, 9 units, input 2 fingers at 1 unit |
| sink on SINKBIAS, a side | 16 fingers of 8 x 1 um, 8 units | 6 fingers, 3 units |
| sink on CMFB, a side | 8 fingers of 6.4 x 1 um, 3.2 units | 4 fingers of 8.6 x 1 um, 2.15 units |
| source over tail | 1.136 | 1.169 |
| area | 12832 um² | 10986 um² |

These are the sizes after the transconductance step (see Transconductance). A source carries half the tail plus both sinks (20 = 8.8 + 8 + 3.2 in ota, 9 = 3.85 + 3 + 2.15 in ota2), so the CMFB gate sits at SINKBIAS when every mirror is exact. The sources stay above the tail, so that the folding cascode on the side that the pair steers keeps about 1/8 of the tail while the pair slews. The cascode over a split sink carries 1.4 times the diode's current density in ota and 1.72 times in ota2.

The CMFB gate's range is the difference from SINKBIAS that keeps the integrators' common-mode rows, 50 mV either way. The ac bench prints the gate, SINKBIAS and the common mode at every point, and the rows ota_cm and ota2_cm hold the common mode's distance from VCM within 50 mV. In `signoff run signoff/stage1.toml --only spec -j 3` the gate stays between 6.7 mV under and 0.8 mV over SINKBIAS (-6.7 mV at ff, -40 C, 1.62 V in ota, the worst), and SINKBIAS itself runs from 0.604 to 0.688 V over the 18 points.

The layouts are floorplans (see Floorplan). Both pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/stage1.toml --only drc,lvs,pex,lef,rebuilt -j 3`, and `make ringcheck` finds 457 devices of ota and 331 of ota2 inside their rings, and `make antenna` no violation on either.

### Sides apart

In the first build the two sides of each OTA coupled mostly inside its own parts. The output buses of both mirrors ran side by side above the rows, the units of OUT1 and OUT2 alternated along the rows with their drain strips facing across every 0.3 um island gap, and the input pair's two gate buses ran next to each other in the channel. The sink and source mirrors are now drawn with sides {1 2} and the input pair with its gate A above every row (see the primitive notes). OUT2's units are upside down with their bus under the bottom row, each side's join bus runs over its own row, and GA and GB lie on opposite sides of each row, with a bulk line between the two buses in the channel. No device size changed.

We summed the C lines of each net in the extraction (the wiring capacitance that Magic extracts, without the devices' own), in total and to the three nets of the other side. INP, FA and OUTN form one side and INN, FB and OUTP the other:

```
signoff extract signoff/stage1.toml ota
awk 'BEGIN{n=split("INP fa OUTN INN fb OUTP",k);for(i=1;i<=n;i++)s[k[i]]=i<=3} /^C/{v=$4*1e15;t[$2]+=v;t[$3]+=v;if(($2 in s)&&($3 in s)&&s[$2]!=s[$3]){x[$2]+=v;x[$3]+=v}} END{for(i=1;i<=n;i++)printf "%s %.1f %.1f\n",k[i],t[k[i]],x[k[i]]}' build/extracted/ota.spice
```

The first build is the extraction of commit 045b6fc.

| net | ota total, first build | ota total, sides apart | ota to the other side, first build | ota to the other side, sides apart |
|---|---|---|---|---|
| INP | 30.2 fF | 31.1 fF | 12.8 fF | 2.9 fF |
| INN | 29.8 fF | 30.1 fF | 12.7 fF | 2.8 fF |
| FA | 153.6 fF | 141.0 fF | 27.6 fF | 9.0 fF |
| FB | 158.2 fF | 135.1 fF | 31.9 fF | 11.0 fF |
| OUTN | 141.1 fF | 140.6 fF | 62.6 fF | 16.2 fF |
| OUTP | 139.3 fF | 126.7 fF | 58.4 fF | 14.3 fF |

| net | ota2 total, first build | ota2 total, sides apart | ota2 to the other side, first build | ota2 to the other side, sides apart |
|---|---|---|---|---|
| INP | 12.5 fF | 13.4 fF | 4.8 fF | 1.3 fF |
| INN | 12.1 fF | 12.7 fF | 4.7 fF | 1.3 fF |
| FA | 69.7 fF | 60.8 fF | 16.2 fF | 4.3 fF |
| FB | 72.6 fF | 56.2 fF | 18.0 fF | 5.3 fF |
| OUTN | 72.4 fF | 72.2 fF | 27.5 fF | 10.1 fF |
| OUTP | 72.8 fF | 63.1 fF | 25.7 fF | 9.2 fF |

The coupling between the sides falls by 63 to 78% on every net, while the totals change far less, because most of it now couples to a supply instead. The upside-down units put a supply source beside every drain of the other side, and the ring and the bulk line lie beside the gate buses. A differential step sees the coupling between the sides twice, so the load of a side, its total plus its coupling to the other side, falls from 203.7 to 156.8 fF on OUTN, from 197.7 to 141.0 fF on OUTP and from 43.0 to 34.0 fF on INP in ota. Between OUTN and OUTP 13.6 fF remain in ota, against 57.0 fF before. The outputs are no longer alike. OUTN couples 12.6 fF to BP, whose bus lies beside the sink's OUT1 bus, and OUTP couples 28.5 fF to VSS against 18.7 fF on OUTN.

The step bench at its worst point, ss with res and cap high, -40 C, 1.62 V:

```
tclsh bench/point.tcl build/point/step_ss ss high -40 1.62 build/extracted/ota.spice tclsh bench/ota/ota.tcl step ota
tclsh bench/point.tcl build/point/step_ss ss high -40 1.62 build/extracted/ota2.spice tclsh bench/ota/ota.tcl step ota2
```

| cell | step_ns, first build | step_ns, sides apart | tau_ns, first build | tau_ns, sides apart |
|---|---|---|---|---|
| ota | 14.883 | 14.388 | 1.660 | 1.609 |
| ota2 | 14.876 | 14.365 | 1.604 | 1.582 |

The first-build figures come from the same command on the first build's extraction.

### Floorplan

Both OTAs are drawn as floorplans about a vertical axis, and every differential part, each one common-centroid part holding both sides, stands centred on it. From the ports up:

| row | parts, left to right | channel above it, by level from the top |
|---|---|---|
| ports' channel | | INP, INN and the feeds of OUTN, OUTP and CMFB; SINKBIAS; VSS and VBP; VDD |
| bottom | tail (mirrored), input pair, boost pair (two rows, 32 fingers as before) | FA, FB, OUTP and VSS; TAIL and, in ota2, CMFB |
| middle | sink mirror, in ota2 with the CMFB sinks left of it | OUTN and PCASCODE; NA and VCN, with BP in ota; NB; CMFB in ota, BP in ota2 |
| upper | in ota the CMFB sinks (mirrored), source mirror turned upside down, cascode bias diode turned | VCN; VSS and VBP; VDD; OUTP |
| top | cgm_bias, turned left to right so that its VDD, VBP and VCN ports come to the right | |

The signal path runs up the axis. INP and INN drop from the pair's gate jumpers straight into the ports' channel. The folding nodes rise from the pair's drain risers, DA at the left end and DB at the right, in one met4 line each to the source mirror's join buses, over a track of 0.8 um (`straight`), and cross the sink mirror on the way. The source mirror is turned so that its OUT1 bus lies under it, facing the sink mirror's OUT1 bus, and OUTN joins them point to point in the channel between. Its upper pins, BP from the sink's OUT3 to the source's IN and PCASCODE from the sink's OUT4 to the source's VC and the cascode diode, join in the same channel. OUTP leaves the source mirror's OUT2 bus over its top and runs round the right end of the stack to the sink mirror's OUT2 bus, under the sink. No output or folding node shares a track with another net or runs beside the other side's buses.

The other way round, with the source mirror upright on top and the sink mirror turned under it, OUTP would join straight across and OUTN run round. The sink mirror's upper buses would then face down, away from the source mirror's IN and VC, and BP and PCASCODE would run round the stack with OUTN, so the source mirror is the one turned.

The integrators reach every port of the OTA from below, so the ports lie in the channel under the bottom row. OUTN, OUTP and CMFB hold no pin there, and each reaches the ports' channel through a feed, a track that carries only a link (see the composing notes of the layout primitives). The links of OUTN and OUTP run over the outer rings of the tail and the boost pair, and those of the supplies and the bias lines over their own parts. Each channel is declared level by level, with the tracks of a level side by side at one height, which the composition refuses where two nets' tracks would meet. The tracks of one level were chosen from the pins' places, so that the channels take 4, 2, 4 and 4 levels. `at` places the columns of a net's pins where its tracks of one level stay short. The CMFB sinks stand beside the sink mirror where the width of the bottom row or the bias cell leaves room, which is the case in ota2 after the transconductance step, whose source mirror in 6 um fingers is wider than its sink mirror.

cgm_bias was one row of 260 x 25 um and set the OTA's width. It now stands in three rows over its ports' channel: the PMOS branches, the VBN mirror, the core and the xhigh_po segment at the bottom, the pull-up and the PMOS mirror over them with the n-diffusion resistor at the right end, and the kick on top. The bottom row's upper pins rise across the middle row to the one channel under the kick. The long-L kick pair, one row of 86 um, sets its width. The netlist and the ports did not change.

| cell | row | floorplan | floorplan, transconductance step |
|---|---|---|---|
| cgm_bias | 259.5 x 24.6 um (6425 um²) | 92.1 x 39.1 um (3618 um²) | as before |
| ota | 521.7 x 44.0 um (22949 um²) | 95.5 x 130.7 um (12493 um²) | 96.3 x 133.1 um (12832 um²) |
| ota2 | 440.9 x 44.0 um (19396 um²) | 92.1 x 128.7 um (11891 um²) | 92.1 x 118.9 um (10986 um²) |

The sizes are from the LEF and the areas from `signoff run signoff/stage1.toml --only drc,lvs -j 3`. ota comes to 0.0125 mm², and 0.0128 mm² with the larger sink and source mirrors of the transconductance step, against the 0.012 mm² that the issue expected. Its parts alone hold 8710 um², 70% of the box, so the rest is the channels and the room beside the narrower rows. The bottom row (95 um, the tail and the boost pair each 30.3 um beside the pair) and the bias cell's kick row set the width.

The net-capacitance bench gives, for the extraction of the row with the sides apart (commit 0e4b9f9), of the floorplan and of the floorplan with the transconductance step (`signoff extract signoff/stage1.toml ota ota2`, then `tclsh bench/stage1/nets.tcl CELL build/extracted/CELL.spice`), each side's total and, after it, the part between the sides:

| net | ota, row | ota, floorplan | ota, transconductance step |
|---|---|---|---|
| input, INP and INN | 31.06 and 30.10 fF, 1.42 fF | 29.41 and 28.65 fF, 1.42 fF | 29.41 and 28.65 fF, 1.42 fF |
| folding node, FA and FB | 141.02 and 135.08 fF, 7.13 fF | 129.92 and 130.93 fF, 4.55 fF | 137.92 and 138.95 fF, 4.78 fF |
| output, OUTP and OUTN | 126.66 and 140.61 fF, 13.56 fF | 113.25 and 117.11 fF, 0 | 125.29 and 131.05 fF, 0 |

| net | ota2, row | ota2, floorplan | ota2, transconductance step |
|---|---|---|---|
| input, INP and INN | 13.41 and 12.69 fF, 0.68 fF | 11.81 and 11.27 fF, 0.69 fF | 11.81 and 11.27 fF, 0.69 fF |
| folding node, FA and FB | 60.79 and 56.23 fF, 3.27 fF | 54.18 and 54.59 fF, 1.70 fF | 63.11 and 62.73 fF, 2.99 fF |
| output, OUTP and OUTN | 63.08 and 72.16 fF, 8.49 fF | 57.48 and 59.66 fF, 0 | 65.75 and 66.74 fF, 0 |

The outputs no longer couple to each other at all: the extraction holds no C line between OUTP and OUTN, against 57 fF in the first build and 13.6 fF in the row with the sides apart. To all three nets of the other side, by the sum of the section above, OUTN couples 0.3 fF and OUTP 0.2 fF in ota on the floorplan (16.2 and 14.3 fF in the row). The two outputs now carry nearly the same total, and each couples most to VDD (33.8 and 37.0 fF), VSS and its own folding node (21.5 fF, the cascode's own overlap). What remains between the folding nodes is inside the source mirror, where each side's join bus crosses the other side's join strips, and inside the pair. Between the input gates the pair's own 1.42 fF remains, as in the row. The transconductance step adds fingers to both mirrors of ota and gives ota2's source mirror 18 fingers of 6 um for 8 of 12 um, so its folding nodes and outputs carry more of the devices' own wiring.

The step bench at the worst point, ss with res and cap high, -40 C, 1.62 V, with the commands of the section above and the bench's load before the merge of the input and DAC capacitors (48 units on ota's input), gives 14.054 ns for ota (tau_ns 1.569) and 13.980 ns for ota2 (1.533) on the floorplan, against 14.388 and 14.365 ns in the row. ota misses the 14 ns that the issue expected by 0.05 ns there. The output's total falls by 10 to 17% and its coupling to the other side vanishes, but the load of the step bench (Ci1, the DAC and 0.41 pF of fixed capacitance a side) is ten times the OTA's own wiring, so the step moves by 2%. With the merged integrator's 32 units (see Step bench) ota takes 11.384 ns there, and with the transconductance step 10.498 ns.

### Folding node

The folding node carries the drains of the PMOS source and of the input pair and the source of the folding cascode. With 8 x 1 um PMOS fingers, 40 a side, the cascode's gate alone put about 1.8 pF on it (2/3 W L Cox over 320 um²), and the second pole sat near the unity-gain frequency. We halved L of the PMOS mirror at the same W/L per finger (8 x 0.5 um fingers, half as many), and trimmed the currents in the same step (see Current), so the cascode's gate area falls from 320 to 72 um² a side and the drain width from 320 to 144 um. The gain margin over the 40 dB row falls from 22 to 16 dB.

| | as built, 8 x 1 um | 8 x 0.5 um |
|---|---|---|
| open-loop phase margin, ota, tt, 27 C, 1.62 V | 38.0 degrees | 61.7 degrees |
| second pole (phase at -135 degrees), ota, tt, 27 C, 1.62 V | 149 MHz | 352 MHz |
| second pole, ota, ss, -40 C, 1.62 V | 133 MHz | 310 MHz |
| second pole, ota, ss, 125 C, 1.62 V | 150 MHz | 351 MHz |
| ota step, tt, 27 C, 1.62 V | did not settle | 11.88 ns |
| ota step, ss, -40 C, 1.62 V | 22.10 ns | 14.65 ns |
| ota step, ss, 125 C, 1.62 V | did not settle | 12.46 ns |
| ota2 step, tt, 27 C, 1.62 V | 12.37 ns | 12.81 ns |
| ota2 step, ss, -40 C, 1.62 V | 13.29 ns | 14.51 ns |
| ota2 step, ss, 125 C, 1.62 V | 9.77 ns | 13.39 ns |

Both columns come from the step bench below with the same loads, the as-built cells extracted from the last commit before this change and run by the same bench with the old benches' common-mode source (CMFB at 0.7 V plus 5 times the common mode's distance from VCM, on half the tail). In that arrangement the as-built ota's common mode rang by about 20 mV at tt and at ss, 125 C, so its output never stayed in the 0.1% band over the 60 ns hold. The new columns are from `signoff run signoff/stage1.toml`. ota2's step slowed because its current was cut by 17% (see Current), and its second pole moved from 164 to 396 MHz at tt.

### Cascode bias

PCASCODE, the gate of the PMOS folding cascodes, comes from a diode in each OTA of the cascodes' own kind and length, a pfet_01v8 finger of 1.3 x 0.5 um drawn by `nookcell::diode`, fed one unit by a cascoded output of the sink mirror. Its VSG then follows the cascodes' over process and temperature, and the difference sets the PMOS source's VDS. The NMOS cascodes keep VCN from the bias cell.

The integrators' gain at ±0.6 V depends on the headroom above the high output, 1.62 V less 1.10 V at the low supply, which the PMOS source and its cascode share. At 125 C their VDSAT rises, and in the first build, with VCP from the bias cell's 0.42 x 6 um diode, the cascode of the high side left saturation (VDS - VDSAT of -0.074 V at ff, res low, 125 C, 1.62 V in the schematic), while its source kept 0.25 V. That diode's VSG moves with temperature unlike a 0.5 um cascode's, and a scan of eight lengths and widths of it found none that kept both the cold source and the hot cascode at 0.05 V or more. We then tried three arrangements, each judged by the integrators' transfer test and the step rows:

| attempt | PMOS source and cascode | PCASCODE | VCN diode in the bias cell | worst integrator gain error at 125 C, 1.62 V | ota_step, ss, -40 C, 1.62 V |
|---|---|---|---|---|---|
| as built | 8 x 0.5 um | bias cell, 0.42 x 6 um | L = 8 um | -7.68% | 14.65 ns |
| 1 | 8 x 0.5 um | local, 1.0 x 0.5 um | L = 12 um | -1.18% in integrator1 | 15.34 ns |
| 2 | 8 x 0.5 um | local, 1.0 x 0.5 um | L = 8 um | not read | 15.03 ns |
| 3 | 12 x 0.5 um | local, 1.3 x 0.5 um | L = 8 um | -0.85% | 14.88 ns |

In attempt 1 the longer VCN diode lifted the NMOS sinks' VDS - VDSAT from 0.02 to 0.06 V at ff, -40 C, but the higher VCN and the smaller PMOS source margin at -40 C (0.05 V) slowed the step past its row. Pulling 0.6 uA from VCN in the extracted ota took the step back to 14.23 ns, so attempt 2 returned the bias cell to L = 8 um. The remaining cost was the cold source margin, and a wider source and cascode lower VDSAT on both, so attempt 3 widens them by half, with a wider diode to keep the split. In the schematic at the twelve points, with the outputs at ±0.31 V about a common mode 13 mV under VCM, the high side's cascode keeps 0.108 to 0.109 V over VDSAT at 125 C and 1.62 V and the PMOS source 0.065 to 0.068 V at -40 C and 1.62 V, against 0.064 and 0.052 V in attempt 2. The incremental gain of the schematic ota at -0.6 V rises from 466 to 619 at ff, 125 C, 1.62 V. The wider fingers add gate and junction capacitance to the folding node, and its second pole falls from 352 to 307 MHz at tt, 27 C, 1.62 V, but the larger source margin leaves the step faster than in attempt 2. The area of ota grows from 19885 to 23266 um².

The lowest PMOS source margin is at -40 C and the lowest cascode margin at 125 C, because the diode carries more current density than the cascodes and its VSG rises with temperature against theirs. The runs of the attempts are `signoff run signoff/stage1.toml` on each layout (with `--only spec` for attempt 2), and the schematic figures come from an operating-point run of netlist/ota.spice outside the project's benches.

### Results

The benches are bench/ota/ota.tcl. Each scales the res_xhigh_po bodies of the extracted cell for the run's temperature and res corner, and runs at tt, ss and ff, at -40, 27 and 125 C and 1.62 and 1.98 V:

- ac: the open-loop response with 1.4 pF on each output. It gives gain_db at 10 Hz and, beside it, the unity-gain frequency, the phase margin, the second pole (where the phase reaches -135 degrees), gm of the input pair, the least VDS - VDSAT of the tail fingers, the supply current, the CMFB gate, SINKBIAS and the common mode's distance from VCM.
- swing: the OTA as an inverting amplifier with 1 MΩ input and feedback resistors. The drive ramps slowly from a start-up to +1.8 V and then to -1.8 V in a transient, and the output and the difference at the OTA's own inputs are read at every 50 mV of drive. range_vpp is the widest range centred on the common mode where the incremental gain stays at 37 dB or more, and min_gain_db and min_gain_loop_db the least gain over 0.4 and 0.6 Vpp (0.244 Vpp for ota2).
- startup: VDD and VCMI ramp from 0 V in 1 us with every node at 0 V, and the bias core current inside the OTA must settle within 1%.
- step: see Step bench.

The swing was a DC sweep until this change. With the new common-mode source, gmin stepping, which ngspice needed at every point of the sweep, settled ota2 at tt, 125 C, 1.98 V on a false solution (VBP at -0.59 V, every gain near 8 dB), and in other runs jumped to a wrong branch in the middle of a sweep. The transient follows one branch from the start-up. Over the 36 points it gives the same range as the DC sweep within 0.1 mV and a least gain 0 to 0.5 dB lower, because the numerical noise on the input difference is larger, and it takes 17 s a point instead of 50 s.

The figures are from two runs of `signoff run signoff/stage1.toml --only spec -j 3`: on the floorplans with the sizes of the row (step bench with 48 units on ota's input), and on the floorplans with the transconductance step, after the merge of the input and DAC capacitors (32 units). Each row holds at its 18 points in both. The range is that of the second run.

| row | cell | bound | worst, floorplan | worst, transconductance step | at | range |
|---|---|---|---|---|---|---|
| ota_gain | ota | 40 dB or more | 59.20 dB | 59.13 dB | ff, 125 C, 1.62 V | 59.13 to 65.58 dB |
| ota_swing_range | ota | 0.4 Vpp or more | 1.691 Vpp | 1.691 Vpp | ff, 125 C, 1.62 V | 1.691 to 2.592 Vpp |
| ota_swing_gain | ota | 37 dB or more | 56.40 dB | 56.62 dB | ff, 125 C, 1.62 V | 56.62 to 60.40 dB |
| ota_swing_loop | ota | 37 dB or more | 56.36 dB | 56.48 dB | ff, 125 C, 1.62 V | 56.48 to 60.40 dB |
| startup | ota | 5 us or less | 0.455 us | 0.484 us | ss, -40 C, 1.62 V | 0.181 to 0.484 us |
| ota_step | ota | 15 ns or less | 14.05 ns | 10.50 ns | ss, -40 C, 1.62 V | 6.19 to 10.50 ns |
| ota_cm | ota | within 50 mV | -5.55 mV | -6.64 mV | ff, -40 C, 1.62 V | -6.64 to -0.92 mV |
| gm1 | ota | 2.2 mS or more | 2.317 mS | 2.528 mS | ss, -40 C, 1.62 V | 2.528 to 3.533 mS |
| ota2_gain | ota2 | 40 dB or more | 58.27 dB | 57.24 dB | ff, 125 C, 1.62 V | 57.24 to 64.46 dB |
| ota2_swing_range | ota2 | 0.244 Vpp or more | 1.688 Vpp | 1.688 Vpp | ff, 125 C, 1.62 V | 1.688 to 2.589 Vpp |
| ota2_swing_gain | ota2 | 37 dB or more | 53.26 dB | 52.95 dB | ff, 125 C, 1.62 V | 52.95 to 56.16 dB |
| ota2_step | ota2 | 15 ns or less | 13.98 ns | 12.66 ns | ss, -40 C, 1.62 V | 9.04 to 12.66 ns |
| ota2_cm | ota2 | within 50 mV | -3.30 mV | -2.04 mV | ff, -40 C, 1.62 V | -2.04 to 0.80 mV |
| gm2 | ota2 | 0.75 mS or more | 0.982 mS | 1.075 mS | ss, 27 C, 1.62 V | 1.075 to 1.474 mS |

Beside the gain, the ac bench of ota gives a unity-gain frequency of 198 to 277 MHz with 1.4 pF a side, an open-loop phase margin of 56.9 to 59.3 degrees and a second pole of 287 to 399 MHz, and the least VDS - VDSAT of its tail is 0.33 V at ss, -40 C, 1.62 V. ota2 gives 101 to 139 MHz and 73.0 to 76.6 degrees. The OTA's startup row rose from 0.049 to 0.281 us in the row to 0.153 to 0.455 us on the floorplan, most likely because VBP now runs from the bias cell on top to the boost pair in the bottom row, a line of about 90 um; we did not trace it further, and the row's bound is 5 us.

### Step bench

`tclsh bench/ota/ota.tcl step CELL` puts the extracted OTA in the integrating phase of its integrator, a side:

| | ota (integrator1) | ota2 (integrator2) |
|---|---|---|
| input capacitor, stepped from its bottom plate | the DAC, 32 units | Cs2, 8 units |
| feedback capacitor | Ci1, 32 units | Ci2, 8 units |
| fixed capacitance at the input | 0.40 pF | 0.10 pF |
| fixed capacitance at the output | 0.41 pF | 0.37 pF |

The capacitors are sky130_fd_pr__cap_mim_m3_1 of 3.5 x 3.5 um, so the corner's capacitance applies (26.6 fF a unit at tt, 31.3 fF at cap high). At ota's input the fixed part is the conducting series switch (0.323 pF), the open top-plate and reset switches (0.016 and 0.006 pF, their B side facing the input) from the switch table below and 0.05 pF of wiring. At its output it is the summer's 0.15 pF, the CMFB's 0.15 pF, the open CMFB switches (0.035 pF), the open reset switch (0.006 pF), the open switch of Cs2 (0.020 pF) and 0.05 pF of wiring. Cs2 itself is not on x1 in φ2, because it samples x1 in φ1 while the first integrator holds. ota2's switches are not sized yet, so its input carries a sixth of ota's switch capacitance and 0.03 pF of wiring.

The bench stepped Cs1 and the DAC, 48 units, until the merge of the input and DAC capacitors (see First stage), and now steps the DAC's 32 units, the MSB group among them. The merge kept the top-plate, series and reset switches that load the OTA's input, so the fixed capacitance there stays 0.40 pF. The output's 0.41 pF still holds the CMFB's Cc at 4 units, which integrator1 now draws at 2, about 0.06 pF less. At ss with res and cap high, -40 C, 1.62 V, with the OTAs' floorplans (`tclsh bench/point.tcl build/point/step_ss ss high -40 1.62 build/extracted/ota.spice tclsh bench/ota/ota.tcl step ota`), ota_step falls from 14.054 to 11.384 ns and tau_ns from 1.569 to 1.094 ns, because β rises with 16 fewer units on the input.

Large resistors (1 GΩ) set the DC point with the output at -0.25 V differential and leak less than 1e-4 of the step over a hold. The bottom plates then step so that the output moves by +0.5 V and, 60 ns later, by -0.5 V, with 0.1 ns edges, each level held 60 ns. The figure is the later of the two times from the edge after which the output stays within 0.1% of the step of its value at the end of the hold, with the crossing of the band interpolated between samples. The bench also prints tau_ns, the time constant of the up step's tail between its last exits from 2% and 0.2% bands. An output whose step is under half the driven one or against it, one still outside the band in the last 10 ns of its hold, and a record that does not cover the hold fail.

tests/ota.test holds the step arithmetic on waveforms whose answer is known: samples 0.101% of the step off (above and below) count as outside and 0.099% inside, a last exit at 15.01 ns fails the 15 ns row and one at 14.99 ns passes, the later step is reported whether it rises or falls, and a flat output, one against the drive, one still leaving the band near the end, a short record and a missing or garbled simulator output fail.

The rows ota_step and ota2_step hold the OTAs' share of settle_x1 and settle_x2, at most 15 ns at every point, which leaves 5 ns to the switches and the clock edges.

### Planted fault

tests/faults/ota_tail_halved.patch halves W of every tail finger of ota in its netlist and in its layout generator (8 to 4 um), so lvs still matches. signoff plants it in a copy, and the row ota_step must fail, which it does in `signoff run signoff/stage1.toml`. Since settle_x1 holds on the merged first stage, a second entry (ota_tail_halved_settle) plants the same patch against settle_x1. In `signoff run signoff/stage1.toml --only faults -j 2` the planted copy took 24.34 to 42.48 ns for x1 where it settled, 42.48 ns at ss, -40 C, 1.62 V, and never settled at the three points at 125 C and 1.62 V. The check itself ended in an error for both OTA entries, because the clean run of the whole specification that signoff makes for them, at one core, had not finished after 60 minutes. The lvs entry of the DAC passed in the same run.

### Current

Each ac run prints the supply current of the OTA with its own bias (command.log of each point under build/signoff/stage1/spec/ota_ac and ota2_ac, and under build/crossings for the crossings). The first stage draws nothing else from VDD, because the clock drivers and references are outside it and the CMFB is switched-capacitor.

The constant-gm core's current rises as R falls and as the NMOS slows, so the highest-current point is a crossing, slow transistors with low passives at 125 C and 1.98 V, and not ff with low passives. The current row is judged at every signoff point and there.

| point | ota, floorplan | ota, transconductance step | ota2, floorplan | ota2, transconductance step | total, floorplan | total, transconductance step |
|---|---|---|---|---|---|---|
| ss, res and cap high, -40 C, 1.62 V | 0.400 mA | 0.440 mA | 0.203 mA | 0.213 mA | 0.604 mA | 0.653 mA |
| tt, 27 C, 1.62 V | 0.546 mA | 0.599 mA | 0.277 mA | 0.291 mA | 0.823 mA | 0.890 mA |
| ff, res and cap low, 125 C, 1.98 V | 0.786 mA | 0.863 mA | 0.400 mA | 0.419 mA | 1.186 mA | 1.282 mA |
| ss, res and cap low, 125 C, 1.98 V (highest) | 0.889 mA | 0.976 mA | 0.452 mA | 0.474 mA | 1.341 mA | 1.450 mA |

The figures are the ac bench's supply_ma at each point (`tclsh bench/point.tcl FOLDER PROCESS RES TEMP VDD build/extracted/CELL.spice tclsh bench/ota/ota.tcl ac CELL`, on each build's extraction), and `make crossings` prints the same at the highest point. The floorplan draws what the row drew, within 1 uA at the highest point. The table that stood here before the cascode bias change read 0.864 and 0.429 mA there.

The as-built OTAs drew 0.948 and 0.515 mA at the highest point, 1.463 mA together. We trimmed them in two attempts, each recorded with the step that ota must still meet:

1. The folding node at L = 0.5 um, and both OTAs trimmed with the 4 x 4 um unit: the tail of ota from 17 to 16 units and its sources from 20 to 18, the tail of ota2 from 8 to 7 units and its sources from 10 to 8. The total at the highest point fell to 1.293 mA, but ota's step at ss, -40 C, 1.62 V took 15.64 ns against the 15 ns row, with a preliminary load (0.43 pF at the input, 0.35 pF at the output). The untrimmed ota took 15.13 ns there with the same load.
2. The plan's fallback, a 3.5 x 3.5 um unit, with the same trims. Every capacitor of the plan scales by 0.78 (31.3 against 40.2 fF at cap high) while gm1 falls by 6%, and ota's step at ss, -40 C, 1.62 V fell to 14.08 ns with the preliminary load and 14.65 ns with the load of the built switches. This is the design.

The 3.5 um unit costs about 1.1 dB of kT/C noise in sndr_thermal and about 1.2 dB of Monte Carlo spread in sndr_mc, rows that this release already expects short. dac5 and the capacitor plan of the integrators move to it.

### Transconductance

gm1 and gm2 each rise by about 10% (findings D6 and D7 of the fifth review). The whole tail mirrors the local NMOS bias, so gm follows the tail's share of units, and each source must keep carrying half the tail plus both sinks, with the CMFB's share of the sinks about as it was:

| | ota, before | ota, after | ota2, before | ota2, after |
|---|---|---|---|---|
| tail | 16 units (8 um fingers) | 17.6 units (8.8 um) | 7 units (7 um) | 7.7 units (7.7 um) |
| source, a side | 18 units | 20 units | 8 units | 9 units |
| sink on SINKBIAS, a side | 7 units | 8 units | 3 units | 3 units |
| sink on CMFB, a side | 3 units | 3.2 units | 1.5 units | 2.15 units |
| CMFB's share of the sinks | 30% | 29% | 33% | 42% |
| source over tail | 1.125 | 1.136 | 1.143 | 1.169 |
| feed into the PMOS diode | 2 units | 2 units | 2 units | 1 unit |
| supply, in units | 40 | 44 | 20 | 21 |

The sink mirror's outputs and the source mirror's ratio come in whole units, so a source of ota2 can carry only an even number of units from a feed of two. Its feed is therefore one unit, and its source mirror takes 18 fingers of 6 x 0.5 um a side for 8 of 12 x 0.5 um, at the same current a unit of width, so that PCASCODE's diode and the sources keep their VSG. A source of 9 units leaves 5.15 units to the two sinks of ota2, which whole units of the SINKBIAS sink split 3 and 2.15 (42% on CMFB) or 4 and 1.15 (22%); we took the first, which is nearer the 33% of before. ota2's supply rises by 5% for 10% of gm, because its feed halves.

| gm | before | after |
|---|---|---|
| gm1 at ss, res and cap high, -40 C, 1.62 V | 2.317 mS | 2.528 mS (+9.1%) |
| gm1 at ff, res and cap high, -40 C, 1.62 V (the lowest) | 2.040 mS | 2.224 mS (+9.1%) |
| gm1 at ss, res and cap low, 125 C, 1.98 V | 3.266 mS | 3.572 mS (+9.4%) |
| gm2 at ss, res and cap high, -40 C, 1.62 V | 0.987 mS | 1.081 mS (+9.5%) |
| gm2 at ss, res and cap low, 125 C, 1.98 V | 1.254 mS | 1.373 mS (+9.5%) |

The figures are the ac bench's gm_ms on the extractions of the floorplan before and after the step, from `make crossings` and the runs of the table above. At the highest-current crossing the two OTAs with their bias draw 1.450 mA together, against the 1.475 mA that the plan expected and the 1.5 mA row, so no current was taken back. In the schematic at that point (a one-off run of the ac bench on each netlist with its bias cell flattened into it, outside the project's benches) gm1 rose by 9.4% for 9.8% more current and gm2 by 9.5% for 4.8%.

### Crossings

`make -j3 crossings` runs the shortest bench of every block at the crossings of the specification's ranges, outside CI, and writes the Crossings report (doc/crossings.md) with each figure against its row. For the OTAs these are the ac and step benches. The points are ss with res and cap low at 125 C and 1.98 V, ff with res and cap high at -40 and 125 C and 1.62 V, and sf and fs with res and cap high at -40 C and low at 125 C, each at 1.62 and 1.98 V. The table is from `make crossings` on the floorplans with the transconductance step, with the step bench of the merged first integrator.

| point | ota step | ota gm | ota current | ota2 step | ota2 gm | ota2 current | total |
|---|---|---|---|---|---|---|---|
| ss, res and cap low, 125 C, 1.98 V | 6.14 ns | 3.572 mS | 0.976 mA | 9.58 ns | 1.373 mS | 0.474 mA | 1.450 mA |
| ff, res and cap high, -40 C, 1.62 V | 11.92 ns | 2.224 mS | 0.404 mA | 12.05 ns | 1.130 mS | 0.196 mA | 0.600 mA |
| ff, res and cap high, 125 C, 1.62 V | 8.93 ns | 2.775 mS | 0.670 mA | 12.43 ns | 1.053 mS | 0.325 mA | 0.995 mA |
| sf, res and cap high, -40 C, 1.62 V | 10.80 ns | 2.403 mS | 0.421 mA | 12.02 ns | 1.118 mS | 0.204 mA | 0.625 mA |
| sf, res and cap high, -40 C, 1.98 V | 10.02 ns | 2.528 mS | 0.431 mA | 11.55 ns | 1.142 mS | 0.209 mA | 0.641 mA |
| sf, res and cap low, 125 C, 1.62 V | 6.45 ns | 3.505 mS | 0.900 mA | 10.09 ns | 1.333 mS | 0.436 mA | 1.336 mA |
| sf, res and cap low, 125 C, 1.98 V | 5.99 ns | 3.609 mS | 0.919 mA | 9.71 ns | 1.349 mS | 0.446 mA | 1.365 mA |
| fs, res and cap high, -40 C, 1.62 V | 11.46 ns | 2.367 mS | 0.425 mA | 12.85 ns | 1.079 mS | 0.206 mA | 0.630 mA |
| fs, res and cap high, -40 C, 1.98 V | 10.70 ns | 2.489 mS | 0.435 mA | 12.38 ns | 1.102 mS | 0.211 mA | 0.645 mA |
| fs, res and cap low, 125 C, 1.62 V | 6.56 ns | 3.482 mS | 0.906 mA | 10.35 ns | 1.308 mS | 0.439 mA | 1.345 mA |
| fs, res and cap low, 125 C, 1.98 V | 6.17 ns | 3.585 mS | 0.925 mA | 10.00 ns | 1.326 mS | 0.449 mA | 1.374 mA |

Every gain is 56.8 dB or more, every phase margin 57.2 degrees or more and every common mode within 8.5 mV of VCM. The highest total current is the first row's, 1.450 mA. gm1 is lowest at ff with high passives, -40 C, 1.62 V, as before, where it now reaches 2.224 mS.

The row of the OTAs had missed its 15 ns step at five cold points with high passives: ota with 16.85 ns at ff, 16.12 ns at fs and 15.32 ns at sf at 1.62 V and 15.12 ns at fs at 1.98 V, and ota2 with 15.27 ns at fs at 1.62 V. Every one of them closes:

| point | row | floorplan, merged integrator's bench | transconductance step |
|---|---|---|---|
| ota, ff, res and cap high, -40 C, 1.62 V | 16.85 ns | 12.89 ns | 11.92 ns |
| ota, fs, res and cap high, -40 C, 1.62 V | 16.12 ns | 12.40 ns | 11.46 ns |
| ota, sf, res and cap high, -40 C, 1.62 V | 15.32 ns | 11.66 ns | 10.80 ns |
| ota, fs, res and cap high, -40 C, 1.98 V | 15.12 ns | 11.61 ns | 10.70 ns |
| ota2, fs, res and cap high, -40 C, 1.62 V | 15.27 ns | 14.31 ns | 12.85 ns |

The middle column is `make crossings` on the floorplans with the sizes of the row, after the step bench took the merged integrator's 32 units, so for ota most of the gain there is the bench's smaller input (at ss, -40 C, 1.62 V the floorplan alone took ota from 14.39 to 14.05 ns and the 32 units to 11.38 ns). ota2's bench did not change, and its 0.96 ns is the floorplan's. The ac bench of ota at sf, res and cap low, 125 C, 1.98 V, which had landed in a false operating point, now settles there in both builds (0.837 mA on the floorplan, 0.919 mA with the transconductance step), so signoff/pending keeps only the crossings of the integrators and the first stage, which are not run yet.

The other blocks' benches then ran at the same points in `make -j3 crossings` on the build of commit 3441e25, which took 25 minutes with three runs at once on a machine loaded to about 1.6 times its cores. Bias start-up, the OTAs and integrator1 hold every row there, x1 settles in 17.28 ns at the lowest-gm crossing (ff with res and cap high, -40 C, 1.62 V), and the stage draws 1.4592 mA at the highest-current one (see Supply bench). Three rows miss:

- integrator2_cm at six crossings, by the most at sf with res and cap low, 125 C, 1.98 V (90.46 mV), and integrator2_gain at two, -3.09% at sf and -1.84% at fs with res and cap low, 125 C, 1.62 V. At ss with res and cap low, 125 C, 1.98 V the CMFB gate of integrator2 steps down by 6.3 mV when P2 falls and by 4.4 mV when P1 rises, because the floorplan couples it 3.5 fF to P2 against 1.4 fF to P2B, and 1.6 fF to P1B against 0.2 fF to P1. Cc of 2 units a side brings only about a sixth of the output common mode to the gate, against the gates of the CMFB sinks, so the output common mode rises by 62 mV in φ1 before the gate is back. At 1.62 V the higher common mode compresses the gain at the ends of the range (0.969 at +0.59 V against 0.994 in the middle). With those four couplings taken out of the extracted netlist (a one-off run outside the project's benches) the common mode sampled in φ1 fell from 88 to 27 mV at that point, and with Cc of 4 units a side instead, run the same way, to 60 mV. The transfer bench on this build (`tclsh bench/point.tcl`) gives 74.53 mV at ff with res and cap low, -40 C, 1.98 V, -1.17% at ss with res and cap high, 125 C, 1.62 V and 62.84 mV at tt, 27 C, 1.8 V, against -18.8 mV and -0.45% at those corners in the integrators' results, so the two rows of integrator2 are past their limits at the signoff corners as well. The lever is equal coupling of each phase and its complement to CMFB in integrator2's floorplan, or a shield between them, and Cc of 4 units a side would add margin.
- x1_cs2 at sf with res and cap high, -40 C, 1.62 V, 23.50 ns against 19.5 ns, while x1 itself settles in 16.46 ns. x1's common mode falls by 39 mV over the held φ1, and the input switch of integrator2 that passes X1P near 1.04 V, where its NMOS half is nearly off, follows it more slowly than the one on X1N near 0.54 V. Cs2 holds 0.6 mV more than x1 at 16 ns and comes back to x1 by the end of the window. At the ss corner (res and cap high, -40 C, 1.62 V) the same build gives 11.04 ns. The levers are a wider PMOS half in switch_input2 and a steadier x1 common mode in φ1.

signoff/pending lists these misses in its crossings row.

## DAC array

dac5 is the feedback DAC of the first integrator, and its MSB group is the integrator's input capacitor Cs1 (see Integrators): one `nookcell::mim_array` of 8 x 8 active units of 3.5 x 3.5 um, 32 a side, in a ring of dummy units, 10 x 10 units and 84.2 x 56.46 um in all (4753.9 um²). The unit went from 4 x 4 to 3.5 x 3.5 um in the second attempt at the current line (see Current). layout/dac5.tcl builds it and netlist/dac5.spice is its netlist.

| port | what |
|---|---|
| TOP_P, TOP_N | top plates of the two sides, met5 spines left and right of the array |
| B0_P to B4_P, B0_N to B4_N | bottom plates of the bits of 1, 2, 4, 8 and 16 units, met2 buses under the array |
| FIXED_P, FIXED_N | bottom plate of the fixed unit of each side |
| VSS | the met2 shield and the dummy units |

### Placement

Side P takes rows 0, 3, 5 and 6 of the array and side N rows 1, 2, 4 and 7, counted from the top, so each side has one edge row, as in ci1, and side N is the mirror image of side P about the array's middle. Both sides hold the same map, one row of it in each of their rows:

| row of P | row of N | columns 0 to 7 |
|---|---|---|
| 0 | 7 | B4 B3 B4 B1 B4 B2 B3 B4 |
| 3 | 4 | B2 B4 B3 B4 FIXED B4 B4 B3 |
| 5 | 2 | B3 B4 B4 B0 B4 B3 B4 B2 |
| 6 | 1 | B4 B3 B2 B4 B1 B4 B3 B4 |

The first and last rows of the map are each other turned by 180 degrees, and so are the middle two with B0 and FIXED swapped, so every bit of two or more units has its column centroid at the array's centre. B4, B3 and B2 have as many units in each row of a side, so their row centroid is there too. B1 lies half a row above the centre on side P and half a row below it on side N, so only the two sides together centre it. A side of four rows with one edge row cannot be symmetric about the middle row, as each side was before the merge, when side P took rows 0, 2, 5 and 7 and cs1 made up for its two edge rows (finding D9 of the design review).

Two things in a unit's surroundings change its wiring to its own top plate. A unit in an edge column has a dummy on one side, and a unit in a row next to a row of its own side (rows 5 and 6 of P, rows 1 and 2 of N) sees that row's stripe and top plates. Each bit takes its share of both where its size allows: B4 and B3 have a quarter of their units in the edge columns and B2 half of them (2 of 4, because its units come in turned pairs), and in the two neighbouring rows B4, B3, B2 and B1 have half their units and B0 its one unit, while FIXED has none. Which row of each kind holds a unit made no difference: two trials, one with B0 in row 3 and FIXED in row 5 of P, and one with B0 in row 0, FIXED in row 6 and B1 in rows 3 and 5, read the same errors to six digits. A channel carries the lines of the groups in the column beside it, at most three a side and six in all, so units stand 4.5 um apart in a row at 4 um and 4.0 um apart at 3.5 um.

### Ratio bench

`tclsh bench/ratio/dac_ratio.tcl SCHEMATIC [EXTRACTED]` groups the MiMs by bottom plate as the mim_ratio bench does, but keeps the top plate of each group and judges each top plate's groups apart. A group's capacitance is its MiM by the kit's area term plus the extracted wiring to its own top plate. It prints:

- `error_pct`, the largest error of any ratio between two groups of one side against the netlist's ratio, the figure of the dac_ratio row;
- `bit_error_pct_GROUP`, each group against its share of its side's total;
- `msb_error_pct_GROUP` for the largest group of each side, against the rest of its side as the major carry sees it, and `msb_error_pct`, the larger of the two in size;
- the wiring per unit of each group, and in comment lines the MiM, the wiring and the coupling to the other top plate.

A group on the wrong top plate or on both, a group that the schematic lacks, a side with no single largest group, an extraction with no wiring to a top plate, an unreadable line, a missing file and an unset PDK_ROOT fail. tests/dac_ratio.test holds cases just past (0.101%) and just inside (0.099%) the row, the largest error on the LSB of side P and on the MSB of side N, the MSB figure taken from each side in turn, and two hand calculations.

### Results

In `signoff run signoff/stage1.toml` (bench dac_ratio, build/signoff/stage1/spec/dac_ratio/tt/command.log):

| bit | units | wiring per unit, P | error, P | wiring per unit, N | error, N |
|---|---|---|---|---|---|
| B0 | 1 | 1.38075 fF | 0.01920% | 1.38124 fF | 0.02013% |
| B1 | 2 | 1.37637 fF | 0.00355% | 1.37828 fF | 0.00955% |
| B2 | 4 | 1.37449 fF | -0.00316% | 1.37636 fF | 0.00271% |
| B3 | 8 | 1.37424 fF | -0.00405% | 1.37506 fF | -0.00191% |
| B4 | 16 | 1.37619 fF | 0.00294% | 1.37540 fF | -0.00071% |
| FIXED | 1 | 1.36746 fF | -0.02823% | 1.36903 fF | -0.02344% |

Each error is the bit against its share of its side. The largest ratio error is 0.0474%, B0_P over FIXED_P, against the 0.1% row. The MSB against the rest of its side is 0.00587% on P and -0.00142% on N, 5.9e-5, inside the 1e-4 that the sndr row needs. The spread is the row effect above: B0 and FIXED cannot split, and B0 lies in a neighbouring row and FIXED does not. In those trials, with the two swapped, the largest error was 0.0513%, and we kept the LSB in the neighbouring row, where its error is the smaller. Before the merge, with side P in both edge rows, the largest error was 0.0449% and the MSB against the rest 4.0e-5. The smaller unit raised every error by about a quarter against the 4 x 4 um array (0.0394% and 2.5e-5 there), because the wiring per unit fell only from 1.73 to 1.37 fF while the MiM fell from 34.4 to 26.6 fF.

With one edge row a side the top plates are balanced in dac5 alone: the C lines on TOP_P sum to 120.69 fF and those on TOP_N to 120.95 fF, of which 36.46 fF lie between them, against 132.65, 122.93 and 43.45 fF before (`signoff extract` on the cell, C lines summed). The coupling from a group to the other side's top plate is 0.013 to 0.28 fF. Taking it into the differential weight of each bit (both sides' own capacitance less both cross terms, from the bench's comment lines), the largest error of a bit against its share is 0.034% (B0), and the MSB against the rest is 0.0033%. The fixed unit reads 0.060% low, which moves only the offset. The lines between bottom plates load the DAC drivers and do not move charge onto a top plate while the drivers hold their levels.

### Hand checks

The kit's MiM is 2 fF/um² at tt over the drawn sides each grown by 0.15 um, so a 3.5 x 3.5 um unit is 2 x 3.65 x 3.65 = 26.645 fF: 24.5 fF of area, 2.1 fF along its 14 um of edge and 0.045 fF at the corners. The bench reads 26.645 fF for every extracted unit, and B4_P sums to 16 x 26.645 = 426.32 fF.

`make dac-hand` extracts dac5 with `signoff extract`, drives one bottom plate at a time with 1 V at 1 MHz in ngspice at tt, holds both top plates at 0 V and takes each capacitance from the top plate's current. B0_P reads 28.0258 fF to TOP_P against 26.645 + 1.38075 = 28.02575 fF from the bench, and B4_P 448.339 fF against 426.32 + 22.0191 = 448.3391 fF. B4_N reads 448.326 fF to TOP_N and 0.27776 fF to TOP_P, as the bench's comment lines give.

### Planted fault

tests/faults/msb_unit_open_lvs.patch leaves out the contact from the li jumper of the first B4_P unit to the B4_P line in the layout generator, so that unit's bottom plate floats. signoff plants it in a copy and lvs on dac5 must fail. With the map of one edge row a side the first unit drawn is still one of B4_P, and in `signoff run signoff/stage1.toml --only faults -j 2` after the merge lvs found 13 MiM devices in the layout against 12 in the schematic, the opened unit's bottom plate on a net of its own. The second fault on this array, msb_unit_open_sndr, must fail the sndr row (see DAC steps and SNDR).

## Switches

Every switch of the first integrator is an LVT transmission gate drawn by `nookcell::switch`, one cell for each kind of path. We sized each by the time constant it adds to its path at ss with res and cap high, -40 C, 1.62 V: its worst on-resistance over what it passes, times the capacitance of the path at cap high. The sizes were chosen for the 4 x 4 um unit, and we kept them after the move to 3.5 x 3.5 um, which leaves every switch under its budget with more margin. The NMOS length is 0.15 um and the PMOS length 0.35 um (the shortest the kit models for pfet_01v8_lvt) in every cell. A bit of the DAC uses one switch_dac for each of its units.

`make switch-ron` extracts each cell with `signoff extract` (with wire resistance, because the switches' on-resistance is tens of ohms) and runs it in ngspice at that point and at ff with res and cap low, 125 C, 1.98 V, with the gates at the rails. The on-resistance is the DC resistance with 1 mV across the switch, swept in 10 mV steps. The capacitance is the imaginary part of a terminal's admittance at 1 MHz, taken every 50 mV, with the other terminal held at its DC level, measured with the other terminal 1 mV above and 1 mV below and averaged. C_A+B is taken with both terminals driven together, which is what a conducting switch adds to the node it joins. bench/switch/ron.tcl reads the logs, picks the worst point of each switch and writes build/switch_ron/table.md. It fails on a missing, unfinished or garbled log, on a switch over its budget at the sizing point and on a hand check outside its tolerance. tests/switch_ron.test holds cases just past and inside a budget and the tolerance, the worst point first and last, and the broken logs.

| switch | NMOS / PMOS | passes | worst on-resistance | added τ | budget | τ at ff, 125 C, 1.98 V |
|---|---|---|---|---|---|---|
| switch_top | 2 / 24 um | 1.1 V onto 1.00 pF | 460 Ω at 1.10 V | 0.461 ns | 1 ns | 0.326 ns |
| switch_series | 4.8 / 76.8 um | 1.1 V onto 1.00 pF | 146 Ω at 1.10 V | 0.147 ns | 0.3 ns | 0.110 ns |
| switch_input | 10 / 20 um | 0.3 to 1.3 V onto the MSB group, 0.50 pF | 1317 Ω at 0.86 V | 0.658 ns | 1 ns | 0.147 ns |
| switch_dac | 3 / 2.25 um | 0.3, 0.8 and 1.3 V onto 31.3 fF a unit | 5966 Ω at 0.80 V | 0.187 ns | 0.3 ns | 0.060 ns |
| switch_reset | 3 / 2.25 um | 0.8 and 1.1 V onto 1.00 pF | 5966 Ω at 0.80 V | 5.97 ns | 10 ns | 0.917 ns |
| switch_cmfb | 1 / 2.4 um | 0.45 to 1.1 V onto 31.3 fF | 16501 Ω at 0.81 V | 0.516 ns | 1 ns | 0.060 ns |
| switch_dac2 | 6 / 4.5 um | 0.3, 0.8 and 1.3 V onto 1 unit | 2520 Ω at 0.80 V | 0.079 ns | 0.15 ns | 0.031 ns |
| switch_dac4 | 12 / 9 um | the same onto 2 units | 1265 Ω at 0.80 V | 0.079 ns | 0.15 ns | 0.031 ns |
| switch_dac8 | 24 / 18 um | the same onto 4 units | 636 Ω at 0.80 V | 0.080 ns | 0.15 ns | 0.032 ns |
| switch_dac16 | 48 / 36 um | the same onto 8 units | 225 Ω at 0.80 V | 0.056 ns | 0.15 ns | 0.032 ns |
| switch_dac32 | 96 / 72 um | the same onto 16 units | 115 Ω at 0.80 V | 0.057 ns | 0.15 ns | 0.033 ns |
| switch_top2 | 1 / 4 um | 1.1 V onto 0.250 pF | 2893 Ω at 1.10 V | 0.723 ns | 1 ns | 0.366 ns |
| switch_series2 | 2.4 / 12 um | 1.1 V onto 0.250 pF | 972 Ω at 1.10 V | 0.243 ns | 0.3 ns | 0.136 ns |
| switch_input2 | 5 / 10 um | 0.55 to 1.05 V onto 0.250 pF | 3100 Ω at 0.85 V | 0.775 ns | 1 ns | 0.095 ns |
| switch_common2 | 15 / 3.75 um | 0.8 V onto 0.250 pF | 731 Ω at 0.80 V | 0.183 ns | 0.3 ns | 0.033 ns |

switch_series now has PMOS fingers of 4.8 um, 38.4 um in all, for the DAC's MSB error (see DAC steps and SNDR). The figures of switch_series in this section are of the 76.8 um switch.

Since the merge the input's charge takes the path of the MSB: in φ1 the MSB group samples the input through switch_input, which Cs1 had, onto the same 16 units, and in φ2 it reaches its reference through its phase and code switches. A bit of the DAC reaches its reference through two switches in series, the phase switch on P2D and the code switch on D or its complement, each of twice the bit's units, so the pair adds the time constant of one switch_dac to each unit (0.079 + 0.079 = 0.158 ns for B0, 0.057 + 0.057 = 0.114 ns for the MSB). With the series switch, which now carries 32 units instead of 48, a φ2 path adds at most 0.147 + 0.160 = 0.307 ns, against 0.424 ns through Cs1's series and common switches before the merge, and under the 0.6 ns of the plan. The top-plate and series switches keep their size, so each now uses about half of its budget. The table is from `make switch-ron` after the merge. The second integrator's switches are sized the same way for Cs2 of 8 units, and its reset and CMFB switches are the first integrator's.

switch_cmfb moves only the refresh capacitor of the CMFB (one unit), so we made it small: at 4 / 5 um it injected enough charge when it opened to hold the output common mode 26 mV above VCM in the schematic integrator at tt, and at 1 / 2.4 um the offset is under 6 mV. At 1.1 V the NMOS of a gate barely conducts at the sizing point, so the top and series switches are almost all PMOS, while at 0.8 V the NMOS carries most of the common switch.

Capacitance at ss, -40 C, 1.62 V, the largest over what each switch passes:

| switch | C_A on | C_B on | C_A+B on | C_A off | C_B off |
|---|---|---|---|---|---|
| switch_top | 0.0523 pF | 0.0390 pF | 0.1091 pF | 0.0281 pF | 0.0159 pF |
| switch_series | 0.1382 pF | 0.1186 pF | 0.3230 pF | 0.0642 pF | 0.0461 pF |
| switch_input | 0.0700 pF | 0.0391 pF | 0.1246 pF | 0.0488 pF | 0.0194 pF |
| switch_dac | 0.0145 pF | 0.0081 pF | 0.0208 pF | 0.0124 pF | 0.0061 pF |
| switch_reset | 0.0146 pF | 0.0084 pF | 0.0208 pF | 0.0120 pF | 0.0059 pF |
| switch_cmfb | 0.0110 pF | 0.0070 pF | 0.0165 pF | 0.0084 pF | 0.0045 pF |
| switch_dac32 | 0.2077 pF | 0.1854 pF | 0.4384 pF | 0.1441 pF | 0.1210 pF |
| switch_series2 | 0.0308 pF | 0.0227 pF | 0.0594 pF | 0.0182 pF | 0.0106 pF |

- Terminal A holds the row ends and the dummies, so B has 40 to 70% of A's off capacitance. B of the top and reset switches should face the OTA's input, which puts 0.016 and 0.006 pF there in φ2 instead of 0.028 and 0.012 pF.
- The conducting series switch adds 0.323 pF to the node, more than C_A on and C_B on together (0.257 pF), because with both terminals driven all of the channel charge moves.
- The built cells put 0.323 + 0.016 + 0.006 = 0.345 pF at one input of ota in φ2, against the 0.48 pF that the probe's 80 and 72 um gate gave in the section below.

The sizing point is not the worst one for the switches that the PMOS carries. A one-off run of the same deck at ss with res and cap high, 125 C, 1.62 V (not part of `make switch-ron`) read the series switch at 154 Ω and the top switch at 484 Ω, 0.231 and 0.727 ns with the 3.5 um unit. The sizing is also steep near the fixed levels: the series switch reads 169 Ω at 1.05 V, and Cs1's common switch, which the merge removed, read 206 Ω at 0.75 V and 1005 Ω at 0.85 V. The budgets hold with the OTA's input within a few mV of 1.1 V in the last part of the settling.

The extraction with wire resistance adds Magic's contact resistance to the source and drain resistance that the kit's model holds, which may count part of it twice. Without wire resistance the series switch reads 128 Ω and the input switch 1288 Ω. That extraction also misplaces the junction of terminal A across the shorted dummies and counts 1.5 A regions too few (about 8 fF on the series switch), so the C_A figures read a little low. B is extracted exactly.

The run compares one point with 1/(µCox (W/L)(VGS - VTH)): the input switch at ss, -40 C, 1.62 V and 0.3 V, where its PMOS has 0.3 V of VSG and is off. One NMOS finger has VGS = 1.3208 V and VTH = 0.7548 V, and its gm at its own VDS of 0.609 mV gives µCox = gm / ((W/L) VDS) = 252.5 µA/V² with the effective W/L of 35.80. Over the two fingers the formula gives 97.7 Ω against 130.7 Ω simulated, 25% low, inside the 30% that the run allows. The formula leaves out the 52 Ω of source, drain and wire resistance, and it reads 25% high on the channels alone (78.3 Ω), because the mobility falls with the gate field and gm/VDS then reads µCox low.

## Integrators

integrator1 and integrator2 are the delaying, fully differential switched-capacitor integrators of the first stage. Each samples in φ1 and integrates in φ2 on its OTA, with bottom-plate sampling: the top plates leave on P1 and P2, the bottom plates on the delayed P1D and P2D. In the first integrator the DAC's MSB group is also the input capacitor Cs1. Its side N samples INP and integrates into X1P, and side P samples INN into X1N, so x1 = X1P - X1N grows with INP - INN. The second integrator samples x1 the same way while the first holds.

| cell | holds | φ1 | φ2 |
|---|---|---|---|
| integrator1 | ota, dac5 (32 units a side, the MSB group of 16 being Cs1), Ci1 (32 units a side) | the MSB group's bottom plates take INN and INP, the other bits' and the fixed unit's go to VCM (P1D), the DAC's top plates go to VCMI (P1) | the top plates join the OTA's inputs through one series switch a side (P2), every bit's bottom plates, the MSB's among them, take REFP or REFN by its code bit, and the fixed unit's its own reference (P2D) |
| integrator2 | ota2, Cs2 (8 units a side), Ci2 (8 units a side) | Cs2's bottom plates take X1N and X1P (P1D), its top plates go to VCMI (P1) | the top plates join the OTA's inputs (P2), the bottom plates go to VCM (P2D) |

A set code bit puts its capacitors on REFN on side P and on REFP on side N, and the fixed unit sits there in every φ2, so code k gives a DAC level of (k - 15) / 8 of the reference and x1 moves by a1 (U - DAC level) with a1 = Cs1 / Ci1 = 0.5. The table gives the charge that each side moves onto its Ci1 in φ2, the fall of its bottom plates summed over its units, in units of one unit's capacitance times a volt, with U = INP - INN. Side N mirrors side P, with INP in φ1 and REFP where side P takes REFN in φ2.

| code | D4 to D0 | φ1, side P | φ2, side P | side P | side N | change of x1 |
|---|---|---|---|---|---|---|
| 0 | 00000 | B4 at INN, B3 to B0 and the fixed unit at VCM | fixed unit on REFN, B4 to B0 on REFP | -8 U - 15 | 8 U + 15 | 0.5 (U + 15/8 V) |
| 15 | 01111 | the same | B3 to B0 and the fixed unit on REFN, B4 on REFP | -8 U | 8 U | 0.5 U |
| 16 | 10000 | the same | B4 and the fixed unit on REFN, B3 to B0 on REFP | -8 U + 1 | 8 U - 1 | 0.5 (U - 1/8 V) |
| 30 | 11110 | the same | B4 to B1 and the fixed unit on REFN, B0 on REFP | -8 U + 15 | 8 U - 15 | 0.5 (U - 15/8 V) |

The difference of the two sides is 16 units times U less 2 (k - 15) units times the 1 V reference for every code, as with a separate Cs1 of 16 units, and over Ci1 of 32 units it gives the last column. So a1 and the double full scale are those of the plan, while the input side of integrator1 holds 32 units instead of 48. Note that the MSB group now moves from the input to a reference in φ2, so REFP and REFN deliver a charge that depends on the input, 16 units times the difference between the reference and the input that the group sampled. The benches drive REFP and REFN from ideal sources, which do not show it, and a reference with a source impedance will see that load.

A bit reaches its reference through two switches in series: a phase switch on P2D from the bottom plate to a node of its own, and on that node a code switch to each reference, one on the bit and one on its complement. An inverter a bit makes the complements of D0 to D4 inside the cell, and a sixth makes RSTB, because the port table carries no complements of the code or of the reset. The code is stable from 28 ns until P2D falls, so the code switches never switch while the phase switch conducts.

RST takes each feedback capacitor's input plate to VCMI and its output plate to VCM (rule S1 of the Reset section). Each cell holds its own switched-capacitor CMFB: a capacitor of 2 units from each output to CMFB (Cc), and a refresh capacitor of 1 unit a side (Cr) that sits between VCM and SINKBIAS in φ1 and between its output and CMFB in φ2. The loop holds the voltage across Cc at VCM - SINKBIAS, so the output common mode settles where the CMFB gate needs it, within the offset that the ota_cm row bounds. No testbench source stands in for it.

| port | integrator1 | integrator2 |
|---|---|---|
| INP, INN | differential input | |
| X1P, X1N | output | input |
| X2P, X2N | | output |
| REFP, REFN | DAC references, 1.3 V and 0.3 V | |
| VCM, VCMI | common levels, 0.8 V and 1.1 V | the same |
| D0 to D4 | DAC code, valid from 28 ns to the fall of P2D | |
| P1, P1B, P1D, P1DB, P2, P2B, P2D, P2DB | phases and complements | the same |
| RST | reset while high | the same |
| VDD, VSS | supply | the same |

Every switch is an instance of a cell of the switch table above, and every capacitor array is a `nookcell::mim_array` of 3.5 x 3.5 um units with its own ring of dummies: ci1 (8 rows of 8, side P in rows 0, 3, 5 and 6), cs2 and ci2 (8 rows of 2, rows as ci1), cmfb_cc (2 rows of 2, checkered) and cmfb_cr (2 rows of 1). The row maps and the wiring of the arrays on the differential nodes are explained under Layout.

### Layout

integrator1 and integrator2 are floorplans, drawn by `integrator::first` and `integrator::second` in `layout/integrator.tcl`. They replace the row layout, in which each integrator was one row of parts over one channel of tracks. A floorplan is a stack of rows from the top down with a channel of met3 tracks under each row. Each row has one part on the cell's axis and flank parts beside it, and every flank part stands as far from the axis as its twin of the other side, which is its mirror image. Side P takes the left half. The OTA stands at the top with the middle of its input pair on the axis, and the arrays follow it in the order of the signal path, each with its switches beside it:

| row | integrator1 | integrator2 |
|---|---|---|
| 1 | ota | ota2 |
| 2 | ci1, the input and output resets | ci2, the input and output resets, the reset inverter |
| 3 | cmfb_cc upside down, the series and top-plate switches, the refresh capacitor's output switches | the same, with integrator2's switches |
| 4 | dac5, the φ1 switches of bits 0 to 3 at its lower edge | cs2, the input and common switches at its lower edge |
| 5 | under the DAC the fixed unit's two switches, the MSB group's input switches and the MSB's phase switches, beyond them the phase switches of bits 0 to 3, each under its φ1 switch | cmfb_cr and its other six switches |
| 6 | the code switches on D0 to D4, each under its bit's phase switch, and the inverters of D0 and D1 | |
| 7 | the code switches on the complements, and the inverters of D2 and D3 | |
| 8 | cmfb_cr and its other six switches, the inverters of D4 and RST | |

A pin drops in met4 to a track of the channel that its route names, above or below its row. The two sides of a differential net share one level, each side's track on its own half, so x1 (x2 in integrator2), the virtual grounds and the top plates never run beside their other side, and other nets' drops keep 2 um from theirs. The levels of a channel lie in bands by the side their drops come from (above only, both, below only), with a free level between bands, so that two nets dropping from opposite sides never meet at one height. A net with tracks in two channels, and every port, is linked in a lane of its own beyond the rows that the link passes, at the track pitch, and the ports lie on feeds under the last row.

- Channel A, under the OTA, holds the OTA's nets (x1, the virtual grounds, CMFB and SINKBIAS) and the resets'. x1 meets Ci's and Cc's bottom plates in channel B in one line a side, at the ends of their buses that lie farthest apart, and links up to the OTA's outputs beside the first row. Its tracks in channel A are integrator1's x1 ports, and they reach beyond the lanes.
- Channel C, between Cc and the DAC (Cs2 in integrator2), carries the top plates from the top-plate and series switches to the array's spines, so no bus of the array crosses them.
- Cc's plate is reached from its upper edge, which keeps its via4 clear of the units' met4.
- Each bit line leaves the DAC at the end of its bus towards its own side, in channel D, and the phase switches join their code switches in channels E and F.

In integrator2 the links of the clocks run on the right, and those of CMFB, the levels and the bias on the left, and in its channels the supply tracks lie between CMFB's track and the clocks'. The first floorplan ran the links of P2, P2B, P1D, P1DB, RST and RSTB on the left beside those of CMFB and SINKBIAS, and laid clock tracks next to CMFB's in channels B and E, which gave integrator2's CMFB gate 3.50 fF of P2 against 1.43 fF of P2B, and 1.63 fF of P1B against 0.19 fF of P1, and SINKBIAS 15.88 fF of RST. Each edge then kicked the CMFB gate. The transfer test (`tclsh bench/point.tcl FOLDER PROCESS RES TEMP VDD build/extracted/integrator2.spice tclsh bench/integrator/transfer.tcl integrator2`, and the same on integrator1) gave:

| point | before the parting | after it | integrator1 on the same build |
|---|---|---|---|
| tt, 27 C, 1.8 V | common mode 62.84 mV | -0.3905%, 11.49 mV | -0.1474%, 3.26 mV |
| ff, low passives, -40 C, 1.98 V | common mode 74.53 mV | -0.4761%, 14.97 mV | -0.1951%, -5.55 mV |
| sf, low passives, 125 C, 1.98 V | common mode 90.46 mV | -0.5263%, 21.00 mV | -0.1878%, -11.95 mV |
| ss, high passives, 125 C, 1.62 V | gain error -1.17% | -0.7542%, 10.75 mV | -0.4055%, 7.98 mV |

The last two columns give the gain error and the common mode. The common mode before the parting lay outside the 50 mV of integrator2_cm and the gain error outside the 1% of integrator2_gain. integrator1 has not been parted. Its links on the right are those of VDD, VCMI, P1, P1B, P2D, P2DB, X1P, INP, REFP, D1 and D3 with their complements, and of the refresh capacitor's side P, and all others run on the left, so CMFB's and SINKBIAS's links run beside those of P2, P2B, RST and RSTB. Its CMFB gate takes 2.06 fF of P1B against 0.19 fF of P1 and 2.38 fF of P2B against 0.54 fF of P2, and SINKBIAS 1.71 fF of RST, but its common mode stays within 12 mV at the four points above.

After the parting, `signoff run signoff/stage1.toml` on the build with switch_series of 38.4 um held every integrator row but integrator2_gain, which read -1.1075% at ff, 125 C, 1.62 V (the largest gain against a2 over its ten levels, at +0.6 V), with the common mode at +13.7 mV. The middle levels read 0.9937 and +0.6 V 0.9889, so x2 compresses at the top of its swing, where x2p reaches 1.11 V under a 1.62 V supply and the PMOS cascodes run out of headroom. One-off runs of the transfer test at that point (`tclsh bench/point.tcl FOLDER ff low 125 1.62 EXTRACTED tclsh bench/integrator/transfer.tcl integrator2` on edited copies of the extraction) sorted out the causes:

| copy of the extraction | gain error | common mode |
|---|---|---|
| as extracted | -1.1075% | 13.73 mV |
| every coupling of CMFB to a phase removed | -1.1283% | 13.74 mV |
| and SINKBIAS's too | -1.1330% | 13.58 mV |
| every C line on the virtual grounds and top plates removed | -0.8415% | 13.87 mV |
| every C line removed | -0.6934% | -12.30 mV |
| ota2's CMFB sinks at 10.4 um instead of 8.6 um | -0.9329% | -27.07 mV |
| ota2's CMFB sinks at 12.0 um | -0.8911% | -46.10 mV |

The phases no longer set the common mode. The integrators in rows had read -0.70% there with the common mode at -28.8 mV, partly because a coupling of 0.52 fF from each output to the virtual ground of its own side, which the floorplan cut to 0.15 fF, worked against Ci2 and raised the gain by about 0.15%. We widened ota2's CMFB sinks from 8.6 to 11.0 um, so that at the sink bias they carry more than their share and the CMFB loop settles x2 about 35 mV under VCM, where both ends of the swing keep their headroom. The same bench on the rebuilt cell gives -0.9051% and -34.44 mV at ff, 125 C, 1.62 V, -0.7615% and -27.67 mV at tt, 125 C, 1.62 V, and -0.6057% and -22.96 mV at ss, high passives, 125 C, 1.62 V, and the OTA's ac bench on ota2 gives its own common mode as -18.08 mV at ff, 125 C, 1.62 V. The margin of integrator2_gain at that point is 0.09%, which is thin. The next levers are a longer PMOS cascode in ota2 or a lower cascode bias, each of which moves every OTA row.

We extracted both cells with `signoff extract signoff/stage1.toml integrator1 integrator2` on the build with switch_series of 38.4 um (see Switches) and summed the C lines between named nets. The figures include what the parts hold by themselves.

| coupling | integrator1 | integrator2 |
|---|---|---|
| top plate to output, either side | 0.001 fF at most | 0.002 fF at most |
| virtual ground to the other side's output, P and N | 0.54 and 0.55 fF | 0.15 and 0.14 fF |
| virtual ground to its own output, Ci's wiring to its plate included, P and N | 42.32 and 42.37 fF | 10.70 and 10.74 fF |
| virtual ground to CMFB, P and N | 0.12 and 0.02 fF | 0.11 and 0.01 fF |
| top plate to P2B, each side | 1.28 fF | 0.42 fF |
| virtual ground to P2B, each side | 1.64 fF | 0.73 fF |
| virtual ground to RSTB, P and N | 0.57 and 0.55 fF | 0.56 and 0.55 fF |
| top plate to any other phase, P and N | 0.78 and 0.80 fF (P1B) | 0.70 fF (P2) |
| CMFB to P1 and P1B | 0.19 and 2.06 fF | 0.20 and 0.30 fF |
| CMFB to P2 and P2B | 0.54 and 2.38 fF | 0.46 and 0.82 fF |
| CMFB to P1D, P1DB, P2D and P2DB | 0.05 fF at most | none |
| SINKBIAS to RST | 1.71 fF | 0.002 fF |
| output, virtual ground and top plate, between the sides | 13.40, 21.16 and 36.49 fF | 4.01, 7.88 and 11.64 fF |
| total of TOPP and TOPN | 152.36 and 153.04 fF | 59.47 and 60.16 fF |
| total of SUMP and SUMN | 151.01 and 150.15 fF | 67.06 and 66.55 fF |
| total of the outputs, P and N | 335.62 and 341.94 fF | 157.46 and 155.84 fF |

In the row layout after the merge the same sums gave 181.3, 236.3 and 492.4 fF for TOPP, SUMP and X1P in integrator1 and 63.2, 135.7 and 240.5 fF in integrator2, with 0.94 and 0.88 fF from each virtual ground to the other side's output and 3.14 fF from each top plate to P2B. Note that three couplings are not equal on the two sides. The top plates take P1B within 0.021 fF (within 0.001 fF in the row layout), CMFB couples to SUMP about 0.1 fF more than to SUMN in both cells, and X1N carries 6.3 fF more than X1P (3.4 fF in the row layout).

The row layout also left integrator1 with an offset drift of about +89 uV a period, which its poles showed at tt, 27 C, 1.8 V (0.99787 at -0.093 V against 0.99966 at +0.107 V) and which did not come from a difference between the sides of the layout. It stayed at +67 uV with every side P coupling made equal to its side N mirror in the netlist, and fell to +9 uV without the couplings among the DAC's own nets. On the floorplan the same bench at the same point (the run of the table above) reads 0.99873 at -0.094 V and 0.99863 at +0.106 V, about -5 uV a period.

The floorplans measure 186.36 x 437.145 um for integrator1 (81466 um², 0.0815 mm²) and 92.535 x 318.055 um for integrator2 (29431 um², 0.0294 mm²), from the figures line of `signoff run signoff/stage1.toml --only drc,lvs -j 2`, against 0.176 and 0.061 mm² in the first build, 0.155 mm² for integrator1 after the merge, and 0.178 and 0.057 mm² with the OTAs' floorplans in the rows (`signoff run signoff/stage1.toml`). integrator2 meets the plan's 0.03 mm² (section Floorplan and settling), and integrator1 is 0.0215 mm², or 36%, over its 0.06 mm². Its parts' boxes cover 29726 um², 36% of the cell, and ota alone 12832 um² of them. The rest is room between parts:

- The code switch rows set the width. They reach 79.48 um either side of the axis, and the 18 lanes on the left and 12 on the right add 16.1 and 11.3 um. The x1 tracks in channel A reach about 0.8 um past the outermost lanes, so they do not set the width.
- ota is 96.3 um wide, so about 90 um of the width beside it stays empty over its 133.2 um height, about 12000 um² or 15% of the cell.
- The eight channels and the feeds take 90 um of the 437 um height, 21% of the cell.

In integrator2 the 92.3 um of ota2 sets the width and its lanes lie inside it.

Both cells pass drc and lvs in `signoff run signoff/stage1.toml --only drc,lvs -j 2`, integrator1 with 348 devices and 24 ports and integrator2 with 158 devices and 17 ports, and `make ringcheck` finds 1457 devices of integrator1 and 519 of integrator2 inside their rings.

#### Arrays drawn for low coupling

In the first build most of the coupling between the two sides of x1 and of the first summing node sat inside ci1 and cmfb_cc. Each of their channels carried the lines of both sides side by side over the array's height, and each coupling counts twice in the differential load. ci1, ci2, cmfb_cc and cmfb_cr are now drawn with the options of `nookcell::mim_array` for differential arrays (see Layout primitives, MiM unit array). Their row maps stay as they were, and cs2 and dac5 keep their drawing (cs1 has since become the DAC's MSB group).

- In every other column the units of one side turn their tab to the right, and in the columns between those of the other side, so each channel serves one side from the columns on both sides of it. ci1, ci2 and cmfb_cc have an even number of columns, so their first column turns none and its channel carries both sides with a VSS line between them, which gives each side as many lines (five in ci1, two in ci2). cmfb_cr has one column, whose side N turns right.
- A VSS bus lies between the buses of the two sides.
- Each line ends at the last unit it serves.
- The met2 shield is open under the active bottom plates.
- The top-plate stripes of ci1, ci2 and cmfb_cr are 1.6 um tall (met5.1) instead of 3.4 um.

Each part's figures below come from a Magic extraction of its flattened .mag with the commands that `signoff extract` uses, a one-off run outside the project's benches. A net's total is the sum of its C lines less the coupling to the other plate of its own capacitors, for side P and side N.

| part | nets | as built, total | as built, between the sides | redrawn, total | redrawn, between the sides |
|---|---|---|---|---|---|
| ci1 | bottom plates (x1) | 194.0 and 192.7 fF | 54.3 fF | 122.3 and 120.7 fF | 12.4 fF |
| ci1 | top plates (first summing node) | 63.2 and 63.4 fF | 29.8 fF | 49.4 and 49.5 fF | 19.7 fF |
| ci2 | bottom plates (x2) | 49.4 and 48.2 fF | 13.1 fF | 38.4 and 39.5 fF | 3.1 fF |
| ci2 | top plates (second summing node) | 32.2 and 32.4 fF | 11.6 fF | 25.2 and 25.3 fF | 7.2 fF |
| cmfb_cc, 4 units a side | bottom plates (x1, x2) | 34.8 and 34.2 fF | 11.3 fF | 20.1 and 20.5 fF | 1.8 fF |
| cmfb_cc, 2 units a side | bottom plates | | | 10.9 and 12.3 fF | 0.9 fF |
| cmfb_cr | bottom plates | 8.3 and 8.2 fF | 2.3 fF | 5.5 and 4.6 fF | 0.3 fF |
| cmfb_cr | top plates | 6.5 and 6.5 fF | 1.4 fF | 4.9 and 4.9 fF | 0.9 fF |

What ci1 keeps between its sides is the bottom plates of neighbouring rows of opposite sides, 1.35 um apart, where capm.11 leaves no room for a VSS line. It is 9.7 fF with the shield closed under the plates and 12.4 fF with it open. cmfb_cr's side P holds 0.9 fF more than side N, because its line and its bus are the longer ones.

The narrower stripes also take wiring from each unit of Ci to its own top plate (ci1 from 42.9 to 41.1 fF a side, ci2 from 10.7 to 10.3 fF), while Cs1 and Cs2 keep theirs. That raises a1 and a2 by about 0.2%, which moves the transfer test's gain errors up by as much.

We tried the variants below in order, each extracted on its own and in both integrators, which were then still rows (`signoff extract signoff/stage1.toml integrator1 integrator2`), and ran the transfer test on the integrators with `tclsh bench/point.tcl` at tt, 27 C, 1.8 V and at ff with res and cap low, 125 C, 1.62 V. ci1's own figures, side P and side N:

| variant | ci1 x1 total | between | ci1 summing node total | between | kept |
|---|---|---|---|---|---|
| as built | 194.0 and 192.7 fF | 54.3 fF | 63.2 and 63.4 fF | 29.8 fF | |
| 1: a VSS line between the sides in each channel, lines ending at their last unit | 180.6 and 173.0 fF | 9.7 fF | 66.7 and 67.0 fF | 31.5 fF | no |
| 1 with lines to the array's top | 193.5 and 195.8 fF | 10.0 fF | | | no |
| 2: 1 with the shield open under the bottom plates | 163.7 and 156.8 fF | 12.3 fF | 66.7 and 67.0 fF | 31.5 fF | no |
| 2 with the lines at a 0.8 um pitch | 159.1 and 152.9 fF | 12.2 fF | 72.8 and 73.0 fF | 34.5 fF | no |
| 2 with 1.8 um stripes | 163.6 and 156.8 fF | 12.3 fF | 54.1 and 54.2 fF | 21.3 fF | no |
| 3: tabs turned in alternate columns from the first, lines ending at their last unit | 139.4 and 123.9 fF | 9.7 fF | 61.8 and 62.1 fF | 29.2 fF | no |
| 4: 3 with the first channel shared by both sides | 139.0 and 136.6 fF | 9.7 fF | 62.3 and 62.5 fF | 29.4 fF | no |
| 5: 4 with 1.8 um stripes | 139.0 and 136.5 fF | 9.7 fF | 50.6 and 50.8 fF | 20.4 fF | no |
| 5 with 1.6 um stripes | 139.0 and 136.5 fF | 9.7 fF | 49.4 and 49.6 fF | 19.7 fF | no |
| 6: 5 with 1.6 um stripes and the shield open | 122.3 and 120.7 fF | 12.4 fF | 49.4 and 49.5 fF | 19.7 fF | yes |
| 5 (1.8 um) with the shield open 0.3 um inside the plates' edges | 133.6 and 131.5 fF | 11.1 fF | | | no |
| 5 (1.8 um) with the shield open 0.6 um inside the plates' edges | 137.6 and 135.3 fF | 10.5 fF | | | no |

- Variant 1 widened every channel to three lines, so the array grew and its summing node gained 3.5 fF. Side P's lines run a row higher than side N's (row 0 is side P), which with the VSS bus gave side P 7.6 fF more.
- The wider pitch took 4.6 fF off x1 and put 6 fF on the summing node, whose femtofarad costs about as much.
- Variant 3 gave side P five lines against four for side N, 15.5 fF more on x1. Variant 4 shares the first channel to even the count.
- Variant 4 failed met4.5b in both integrators, where a via4 that the composition joins under cmfb_cc's top plane stood 0.35 um under a dummy's met4 plate, which is wide metal. The composition keeps 0.3 um from a part's met4. A single top plane of a composed array now reaches 0.4 um below the plates' met4, and the later variants pass.
- Opening the shield under the plates takes 16.7 fF off each side of x1 and puts 2.7 fF more between the sides, so the differential load of a side (its total and the coupling once more) falls by 14 fF. Openings that keep the shield under the plates' edges save a third of it or less.

In the extracted integrators, still rows (the same runs):

| figure | as built | variant 4 | variant 5 (1.8 um) | variant 6 | variant 6, Cc of 2 units |
|---|---|---|---|---|---|
| X1P and X1N total | 494.9 and 498.4 fF | 425.9 and 430.9 fF | 424.3 and 429.3 fF | 406.3 and 410.5 fF | 391.9 and 397.1 fF |
| X1P to X1N | 125.7 fF | 69.7 fF | 69.7 fF | 72.6 fF | 71.7 fF |
| SUMP and SUMN total, integrator1 | 252.6 and 251.7 fF | 251.3 and 250.5 fF | 238.2 and 237.3 fF | 236.8 and 235.8 fF | 234.5 and 233.6 fF |
| SUMP to SUMN, integrator1 | 42.2 fF | 41.8 fF | 32.8 fF | 32.1 fF | 32.1 fF |
| X2P and X2N total | 240.5 and 241.1 fF | 222.7 and 222.7 fF | 222.2 and 222.3 fF | 216.4 and 215.9 fF | 202.0 and 202.4 fF |
| X2P to X2N | 51.9 fF | 29.8 fF | 29.8 fF | 30.7 fF | 29.8 fF |
| SUMP and SUMN total, integrator2 | 135.7 and 134.9 fF | 135.7 and 135.0 fF | 129.1 and 128.3 fF | 128.3 and 127.4 fF | 126.0 and 125.2 fF |
| SUMP to SUMN, integrator2 | 16.4 fF | 16.4 fF | 12.2 fF | 11.9 fF | 11.9 fF |

The top plates of Cs1, the DAC and Cs2 keep their figures (TOPP and TOPN 252.5 and 252.0 fF with 72.9 fF between them in integrator1, 63.2 and 63.0 fF with 11.6 fF in integrator2). The row of integrator1 was 13.4 um shorter with variant 6 and Cc of 2 units.

| variant | integrator1, tt: gain error, pole error | integrator1, ff, 125 C, 1.62 V | integrator2, tt | integrator2, ff, 125 C, 1.62 V |
|---|---|---|---|---|
| as built | -0.347%, 2129 ppm | -0.742%, 4388 ppm | -0.331%, 1043 ppm | -0.848%, 2050 ppm |
| 4 | -0.305%, 2175 ppm | -0.760%, 4458 ppm | -0.314%, 1039 ppm | -0.838%, 2033 ppm |
| 5 (1.8 um) | -0.153%, 2163 ppm | -0.504%, 4474 ppm | -0.132%, 1036 ppm | -0.631%, 2043 ppm |
| 6 | -0.138%, 2145 ppm | -0.475%, 4443 ppm | -0.127%, 1028 ppm | -0.608%, 2038 ppm |
| 6, Cc of 2 units | -0.202%, 2153 ppm | -0.555%, 4480 ppm | -0.141%, 1063 ppm | -0.564%, 2047 ppm |

The pole error of integrator1 moves by 2.2% at most. Its offset drift, taken from the poles at the two levels nearest zero, is 86 uV a period at tt and 197 uV at ff, 125 C as built, and 91 and 202 uV with variant 6, so the interleaved rows keep it (the trial with each side's rows together raised it to about 250 uV). The output common modes move by about 1 mV with variant 6 and by up to 7.6 mV more with Cc of 2 units (integrator2 at ff, 125 C, 1.62 V: -33.1 mV against -25.5 mV).

#### CMFB capacitor of 2 units

With the arrays redrawn, Cc went from 4 to 2 units a side, cmfb_cc 2 rows of 2 in a checkered map with the same options. A single row P N N P, its two right-hand columns turning their tabs right as the mirror image of the two on the left, read 11.9 and 10.3 fF with 0.6 fF between the sides in its own extraction, against 10.9 and 12.3 fF with 0.9 fF for the checkered map, which we kept for its shorter row. In the row layout the 2-unit Cc took another 14 fF off each side of x1 in integrator1 and of x2 in integrator2 (table above). In `signoff run signoff/stage1.toml --only drc,lvs,pex,lef,rebuilt,spec -j 2` the rows integrator1_cm and integrator2_cm hold at all twelve points, at worst -28.9 mV in integrator1 (ff, -40 C, 1.62 V) and -33.1 mV in integrator2 (ff, 125 C, 1.62 V), against -27.7 and -26.5 mV in the first build's run with 4 units, and the gain rows hold too (Results of the Transfer test), so we kept it.

### Transfer test

`tclsh bench/integrator/transfer.tcl CELL` runs the extracted integrator over whole periods of the phase plan above, with ideal phase, code and input sources whose edges take 0.1 ns. A power-up with RST high comes first: VDD ramps from 0 V in 1 us with every other source held at its value at time 0, and after 4 us every node voltage of the cell seeds the transient's operating point (.nodeset), and the CMFB gate starts at SINKBIAS, because from anywhere else the refresh capacitor, a fifth of the loop, would take about twenty periods to bring it there. A plain operating point settled the extracted integrator1 at ff, 125 C, 1.98 V in a state with VBP at -0.6 V, and a power-up that began with every node at 0 V (uic) left it with VBP at 2.75 V. The bench fails if the power-up leaves any node more than 0.3 V outside the supply. The outputs carry the input capacitors of the quantizer's summer, which scale with b1 : b2 = 4 : 2: 0.15 pF a side on integrator1's and 0.075 pF a side on integrator2's, ideal capacitors to ground from the one table in bench/common.tcl. After one period of reset the bench visits ten output levels from -0.6 to +0.6 V differential (-0.6, -0.45, -0.3, -0.2, -0.1 and their mirror images), three periods a level:

1. a move to the level, with the input and, in integrator1, the code chosen so that the DAC carries most of the charge and the input stays within 0.05 V of zero;
2. a hold with no input (code 15 in integrator1, whose DAC level is zero);
3. a step of 0.05 V of input.

The output is read in the middle of the next φ1, while the integrator holds. The pole at a level is the share of the output that survives the hold, and the gain is the step's change, less the pole's share of the held output, against a1 or a2 times the input. The bench writes transfer.json in the table format of the model's bench (integrators, then x1 or x2 with its level, gain and pole lists) and prints it as a comment line, with gain_error_pct and pole_error_ppm, the largest error of each over the levels, and cm_mv, the settled output common mode less VCM, the larger of the values at the end of the last φ1 and the last φ2.

The extracted cells have each MOS finger and each MiM unit as a device of their own, which made a period of integrator1 take about 20 s. The bench merges every group of parallel fingers of one model, W and L (drain and source in either order) into one instance with m fingers and their junction areas averaged, and every group of MiM units between the same two nets likewise. That takes integrator1 from 1494 MOS devices and 296 MiM units to 251 and 21. A merged instance draws its mismatch once, so it carries mult as well as m: the kit's models divide the sigma of that draw by the root of mult, which gives the group the spread of its n fingers. With m alone, as at first, a group of n fingers mismatched as one finger does, which made the sndr bench's first Monte Carlo samples read offsets of several millivolts at the first OTA's input. At the corners mult changes nothing, because the mismatch terms are off there. Over six periods at tt the merged and the unmerged netlists gave the same output within 1.7 uV, and the run took 19 s instead of 115 s. ngspice runs with KLU at reltol 1e-4, which on the whole run at tt, 27 C, 1.8 V moved the gain error by 0.002% and the common mode by 0.08 mV against reltol 1e-5 and took 48 s instead of 88 s.

tests/transfer.test holds the derivation on outputs from a model of known gain and pole: a change of exactly a1 times the input reads as no error, gains 1.01% low and 0.99% high against the 1% row, a pole of 1 - 1e-3, the worse gain and pole of two kept in either order, and levels that do not rise, eight levels, a level that is not a number, an output missing for a period, a garbled output, a short or garbled record and an unknown cell fail. It also holds the power-up deck made from a bench's deck, the reading of its last row (a missing record, a short row and a garbled value fail) and the rails check 0.31 V either side of the supply. tests/bias.test holds the merging.

The charge arithmetic of the merged integrator1 is checked on tests/cases/integrator1_ideal.spice, the same circuit with ideal capacitors, switches of 100 Ω and 1e12 Ω that turn smoothly at 0.9 V, and an amplifier of gain 1e7. tests/transfer.test runs it through the bench's own decks and derivation at 1.8 V, and its gain must be a1 within 1e-5 at every level. These runs take Gear integration at the bench's tolerances. With the bench's trapezoidal integration the same netlist reads gains up to 1.4e-5 off, and at tighter tolerances ngspice stopped on a time step too small, while with Gear the gains lie within 2e-7 of a1. Ci1 made 1.2e-5 larger must read past 1e-5 and 0.8e-5 larger inside it, and both do. In an early version of the netlist an off switch leaked 1.5e-10 S, which put 4e-6 on the gain.

### Results

On the OTAs' floorplans with the transconductance step (see OTAs), after the merge of the input and DAC capacitors, with the arrays apart, Cc of 2 units and the summer load, `signoff run signoff/stage1.toml --only spec -j 3` gives:

| point | integrator1 gain error | pole error | common mode | integrator2 gain error | pole error | common mode |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | +0.09% | 1919 ppm | -22.5 mV | -0.17% | 1142 ppm | -17.7 mV |
| tt, -40 C, 1.98 V | +0.18% | 1516 ppm | -21.8 mV | -0.12% | 995 ppm | -16.2 mV |
| tt, 125 C, 1.62 V | -0.23% | 2773 ppm | -19.8 mV | -0.56% | 1772 ppm | -21.3 mV |
| tt, 125 C, 1.98 V | +0.10% | 1869 ppm | -18.2 mV | -0.22% | 1296 ppm | -15.9 mV |
| ss, -40 C, 1.62 V | +0.07% | 1257 ppm | -16.9 mV | -0.12% | 930 ppm | -14.7 mV |
| ss, -40 C, 1.98 V | +0.16% | 1004 ppm | -16.4 mV | -0.12% | 882 ppm | -13.4 mV |
| ss, 125 C, 1.62 V | -0.21% | 1959 ppm | -14.8 mV | -0.45% | 1386 ppm | -15.3 mV |
| ss, 125 C, 1.98 V | +0.09% | 1334 ppm | -13.8 mV | -0.20% | 998 ppm | -11.3 mV |
| ff, -40 C, 1.62 V | +0.06% | 2935 ppm | -29.9 mV | -0.24% | 1476 ppm | -23.3 mV |
| ff, -40 C, 1.98 V | +0.26% | 2097 ppm | -27.4 mV | -0.19% | 1265 ppm | -18.8 mV |
| ff, 125 C, 1.62 V | -0.29% | 3995 ppm | -25.6 mV | -0.70% | 2295 ppm | -28.8 mV |
| ff, 125 C, 1.98 V | +0.12% | 2529 ppm | -23.2 mV | -0.32% | 1692 ppm | -22.5 mV |

The four integrator rows hold at every point. The worst gain error is -0.70% in integrator2 and -0.29% in integrator1, both at ff, 125 C, 1.62 V, and the worst common mode -29.9 mV. integrator1's gain error now runs from -0.29 to +0.26%, positive at most points, against -0.11 to -0.55% before; we have not separated the merge's part from the OTA's. The tables below are from the runs before these changes.

`signoff run signoff/stage1.toml --only spec -j 3` runs the transfer test of both extracted integrators, with the summer's capacitors on their outputs, at the twelve points of the first stage's rows (tt, ss and ff at -40 and 125 C and 1.62 and 1.98 V). The table is from that run. Both cells pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/stage1.toml --only drc,lvs,pex,lef,rebuilt -j 2` on the same build, and `make ringcheck` finds 1511 devices of integrator1 and 481 of integrator2 inside their rings.

| point | integrator1 gain error | pole error | common mode | integrator2 gain error | pole error | common mode |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | -0.36% | 2366 ppm | -20.0 mV | -0.35% | 1045 ppm | -15.7 mV |
| tt, -40 C, 1.98 V | -0.35% | 1870 ppm | -18.7 mV | -0.27% | 894 ppm | -13.9 mV |
| tt, 125 C, 1.62 V | -0.66% | 3174 ppm | -17.7 mV | -0.73% | 1658 ppm | -17.0 mV |
| tt, 125 C, 1.98 V | -0.34% | 2270 ppm | -15.8 mV | -0.40% | 1182 ppm | -12.9 mV |
| ss, -40 C, 1.62 V | -0.34% | 1806 ppm | -14.0 mV | -0.33% | 931 ppm | -10.3 mV |
| ss, -40 C, 1.98 V | -0.30% | 1424 ppm | -13.1 mV | -0.32% | 856 ppm | -9.0 mV |
| ss, 125 C, 1.62 V | -0.59% | 2469 ppm | -12.3 mV | -0.65% | 1363 ppm | -10.0 mV |
| ss, 125 C, 1.98 V | -0.34% | 1758 ppm | -11.0 mV | -0.39% | 952 ppm | -7.0 mV |
| ff, -40 C, 1.62 V | -0.44% | 3399 ppm | -27.8 mV | -0.39% | 1289 ppm | -24.3 mV |
| ff, -40 C, 1.98 V | -0.43% | 2541 ppm | -25.5 mV | -0.34% | 1107 ppm | -19.3 mV |
| ff, 125 C, 1.62 V | -0.72% | 4356 ppm | -23.8 mV | -0.85% | 2056 ppm | -26.1 mV |
| ff, 125 C, 1.98 V | -0.39% | 2942 ppm | -21.2 mV | -0.47% | 1489 ppm | -20.9 mV |

The rows integrator1_gain and integrator2_gain (within 1% over ±0.6 V) and integrator1_cm and integrator2_cm (within 50 mV of VCM) hold at every point. The worst gain error is -0.85% in integrator2 and -0.72% in integrator1, both at ff, 125 C, 1.62 V, where the levels of ±0.6 V lose about 0.3% against the middle of the range (integrator1 there: 0.9954 at +0.11 V, 0.9944 at +0.46 V, 0.9928 at +0.61 V and 0.9928 at -0.60 V). With the bias cell's VCP the same points missed by up to -7.68%, because the PMOS cascode of the high side left saturation. The worst common mode is -27.8 mV. Against the table of the run without the summer load, no gain error moved by more than 0.04% and no common mode by more than 0.5 mV.

The arrays drawn for low coupling with Cc of 2 units (see Layout) were then run by `signoff run signoff/stage1.toml --only drc,lvs,pex,lef,rebuilt,spec -j 2` on a branch that did not have the summer load yet, which gave the table below.

| point | integrator1 gain error | pole error | common mode | integrator2 gain error | pole error | common mode |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | -0.14% | 2327 ppm | -20.9 mV | -0.13% | 1039 ppm | -16.9 mV |
| tt, -40 C, 1.98 V | -0.20% | 1863 ppm | -20.1 mV | -0.09% | 978 ppm | -15.2 mV |
| tt, 125 C, 1.62 V | -0.44% | 3239 ppm | -19.0 mV | -0.48% | 1632 ppm | -21.4 mV |
| tt, 125 C, 1.98 V | -0.16% | 2299 ppm | -17.3 mV | -0.16% | 1167 ppm | -15.6 mV |
| ss, -40 C, 1.62 V | -0.11% | 1706 ppm | -14.8 mV | -0.10% | 877 ppm | -11.4 mV |
| ss, -40 C, 1.98 V | -0.17% | 1405 ppm | -14.3 mV | -0.10% | 843 ppm | -10.3 mV |
| ss, 125 C, 1.62 V | -0.36% | 2436 ppm | -13.3 mV | -0.41% | 1323 ppm | -12.8 mV |
| ss, 125 C, 1.98 V | -0.19% | 1816 ppm | -12.2 mV | -0.17% | 948 ppm | -8.4 mV |
| ff, -40 C, 1.62 V | -0.20% | 3419 ppm | -28.9 mV | -0.19% | 1276 ppm | -26.5 mV |
| ff, -40 C, 1.98 V | -0.25% | 2608 ppm | -26.6 mV | -0.13% | 1006 ppm | -20.7 mV |
| ff, 125 C, 1.62 V | -0.55% | 4480 ppm | -25.4 mV | -0.56% | 2047 ppm | -33.1 mV |
| ff, 125 C, 1.98 V | -0.16% | 2994 ppm | -23.0 mV | -0.20% | 1469 ppm | -25.8 mV |

The rows integrator1_gain and integrator2_gain (within 1% over ±0.6 V) and integrator1_cm and integrator2_cm (within 50 mV of VCM) hold at every point. The worst gain error is -0.56% in integrator2 and -0.55% in integrator1, both at ff, 125 C, 1.62 V, where the levels of ±0.6 V lose about 0.3% against the middle of the range (integrator1 there: 0.9979 at +0.11 V, 0.9969 at +0.46 V, 0.9945 at +0.61 V and 0.9955 at -0.60 V). In the first build's run they were -0.85% and -0.74%. About 0.2% of the difference comes from the narrower top-plate stripes, which take wiring off Ci but not off Cs (see Layout). With the bias cell's VCP the same points missed by up to -7.68%, because the PMOS cascode of the high side left saturation. The worst common mode is -33.1 mV.

`signoff run signoff/stage1.toml` runs the transfer test of both extracted integrators at the twelve points of the first stage's rows (tt, ss and ff at -40 and 125 C and 1.62 and 1.98 V). Both cells pass drc, lvs, pex, lef and rebuilt there, and the ring check finds 1457 devices of integrator1 and 519 of integrator2 inside their rings on the floorplans (`make ringcheck`). The table below is from the run after the merge (a run on the branch of the merge, which did not have the summer load, the sides apart or Cc of 2 units yet) of the input and DAC capacitors (see First stage), in which integrator2 reads as before to the last digit, or 1 ppm of pole error.

| point | integrator1 gain error | pole error | common mode | integrator2 gain error | pole error | common mode |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | -0.20% | 1757 ppm | -19.4 mV | -0.34% | 1037 ppm | -15.8 mV |
| tt, -40 C, 1.98 V | -0.15% | 1392 ppm | -18.2 mV | -0.28% | 929 ppm | -13.9 mV |
| tt, 125 C, 1.62 V | -0.45% | 2537 ppm | -16.9 mV | -0.71% | 1640 ppm | -17.3 mV |
| tt, 125 C, 1.98 V | -0.17% | 1646 ppm | -15.2 mV | -0.37% | 1185 ppm | -13.1 mV |
| ss, -40 C, 1.62 V | -0.17% | 1202 ppm | -13.6 mV | -0.30% | 898 ppm | -10.4 mV |
| ss, -40 C, 1.98 V | -0.16% | 1041 ppm | -12.9 mV | -0.29% | 857 ppm | -9.0 mV |
| ss, 125 C, 1.62 V | -0.39% | 1715 ppm | -11.7 mV | -0.62% | 1336 ppm | -10.1 mV |
| ss, 125 C, 1.98 V | -0.16% | 1200 ppm | -10.5 mV | -0.35% | 936 ppm | -7.1 mV |
| ff, -40 C, 1.62 V | -0.23% | 2789 ppm | -26.8 mV | -0.39% | 1294 ppm | -24.5 mV |
| ff, -40 C, 1.98 V | -0.24% | 1934 ppm | -24.0 mV | -0.35% | 1089 ppm | -19.3 mV |
| ff, 125 C, 1.62 V | -0.50% | 3593 ppm | -22.6 mV | -0.85% | 2050 ppm | -26.5 mV |
| ff, 125 C, 1.98 V | -0.20% | 2154 ppm | -20.0 mV | -0.46% | 1478 ppm | -21.1 mV |

The rows integrator1_gain and integrator2_gain (within 1% over ±0.6 V) and integrator1_cm and integrator2_cm (within 50 mV of VCM) hold at every point. The worst gain error is -0.85% in integrator2 and -0.50% in integrator1, both at ff, 125 C, 1.62 V, where the levels of ±0.6 V lose about 0.2 to 0.3% against the middle of the range (integrator1 there: 0.9973 at +0.11 V, 0.9967 at +0.46 V, 0.9950 at +0.61 V and 0.9951 at -0.60 V). Before the merge integrator1 read -0.74% there and its pole error reached 4388 ppm. The merge takes 16 units and their wiring off the OTA's input, which lowers both the gain error and the pole error (see Hand checks). With the bias cell's VCP the same points missed by up to -7.68%, because the PMOS cascode of the high side left saturation. The worst common mode is -26.8 mV.

The pole error follows the OTA's gain. Its side-to-side difference in integrator1, larger at negative levels, is the offset drift that the Layout section describes.

### Hand checks

At tt, 27 C, 1.8 V the ac bench gives a DC gain of 63.61 dB (A = 1516) for the extracted ota and 63.14 dB (1437) for ota2, in the build with the OTAs' own cascode bias (`tclsh bench/point.tcl` with the ac bench and with the transfer bench at that point, build/hand/; for integrator1 after the merge, build/hand/transfer1_tt). From the extracted capacitances, Cs1, now the MSB group, with its wiring to the top plate is 448.3 fF against Ci1's 895.9 fF, a ratio of 0.50042 (447.9 fF against 895.8 fF, 0.49994, before the merge), and Cs2 is 223.9 fF against Ci2's 224.2 fF, 0.99876.

- Gain. A delaying integrator with finite gain gives Cs/Ci over 1 + (1 + (Cs + Cdac + Cp)/Ci)/A, with Cp the other capacitance of the joined input node. In integrator1 after the merge, Cs + Cdac is the DAC's 32 units with their wiring (896.6 fF), and Cp is the node's other wiring with the couplings to the other side counted twice (393.5 fF, see First stage) with the series, top-plate and reset switches and the input pair's gate (0.493 pF), 886 fF in all. That is -0.113% against the test's -0.113 to -0.140% over the levels at the same point. For integrator2, with Cp of 176 fF, it is -0.32% against the test's -0.28 to -0.33%. Before the merge the hand figure for integrator1, with Cp of 394 fF, was -0.19% against the test's -0.26 to -0.35%.
- Pole. The sampling capacitors' top plates meet the virtual ground, which sits at -x/A, so each period takes (Cs + Cdac)/(A Ci) of the output: 660 ppm for integrator1 (989 ppm before the merge) and 695 ppm for integrator2. The test gives 758 to 1003 ppm at ±0.6 V for integrator1 (1121 to 1413 ppm before, the spread being its offset drift, now about +77 uV a period) and 944 to 989 ppm for integrator2, within a factor of 1.5 of the hand figures.

## First stage

stage1 is the first stage whole: integrator1 (XINT1) and integrator2 (XINT2) with every net they share joined, and the first stage's ports as its own. Each OTA keeps its own bias inside it. Its benches are bench/stage1/settle.tcl and bench/stage1/supply.tcl, which hold the rows settle_x1, settle_x2, x1_cs2 and supply_current, and bench/stage1/sndr.tcl, which holds the sndr rows (DAC steps and SNDR below), at the twelve points of the first stage (tt, ss with res and cap high and ff with res and cap low, at -40 and 125 C and 1.62 and 1.98 V).

### Layout

`layout/stage1.tcl` stacks integrator1 over integrator2, which is turned upside down, on one axis, with the tracks of stage1 between them. Both cells keep side P on the left, and integrator2's feeds face the tracks. stage1 takes integrator1's width, and integrator2 stands in the middle of it. Until the floorplans each integrator was one row of parts over one channel, and stage1 turned integrator2 by 180 degrees under integrator1 with their channels facing, so x1 ran in one met4 line of about 75 um a side.

From integrator1 down, the tracks of stage1 hold integrator1's own ports (INP, INN, REFP, REFN and D0 to D4), a free level, x1 with both sides at one height, and the nets that both cells share (RST, the eight phases, VCMI, VCM, VDD and VSS). The free level keeps the drops from integrator1 and the risers from integrator2 of two nets from meeting at one height. The tracks take 21.6 um.

integrator1's x1 ports are its tracks in channel A under the OTA, and integrator2's are feeds under its last row. Each side of x1 therefore drops from channel A of integrator1 to its track in stage1 in one met4 line of 309 um, about 70 um left of the axis for X1N and 68 um right of it for X1P, between the switch columns of bits 2 and 3. It enters integrator2 on its feed, and a lane of integrator2 takes it to channel D and the input switches. x2 leaves stage1 at the outer end of each of integrator2's x2 tracks under ota2, about 196 um under the tracks of stage1, where a short track of stage1 joins each side at the free level that integrator2 keeps over them.

We extracted stage1, integrator1 and integrator2 with `signoff extract signoff/stage1.toml stage1 integrator1 integrator2` and summed the C lines on each net. What stage1 adds is its total less what the two integrators hold on that net alone, couplings included.

| net | stage1 | integrator1 alone | integrator2 alone | added by stage1 |
|---|---|---|---|---|
| X1P | 385.44 fF | 335.62 fF | 19.38 fF | 30.43 fF |
| X1N | 391.33 fF | 341.94 fF | 17.56 fF | 31.83 fF |
| X2P | 157.57 fF | | 157.46 fF | 0.12 fF |
| X2N | 155.98 fF | | 155.84 fF | 0.13 fF |

Of what x1 gains, 20.7 and 21.1 fF go to VSS and 3.5 and 4.6 fF to VDD, 2.0 and 2.4 fF to integrator1's bit lines and code switch nodes, which the two lines pass, and the rest to the references, levels and clocks. Nothing is added between the two sides. The two sides do not see the delayed clocks of φ1 alike: X1P takes 0.93 fF of P1DB and 0.07 fF of P1D, and X1N 0.34 and 0.67 fF. In the row stack the risers of P1D and P1DB stood symmetric about x1, which removed a difference of 0.12 fF between the sides, and stage1 added 6.5 fF to each side. We have not yet laid x1 in stage1 for balance.

stage1 is 186.36 x 776.8 um, 144764 um² (0.145 mm²) in the figures line of `signoff run signoff/stage1.toml --only drc,lvs -j 2`, against 0.336 mm² in the first build, 0.302 mm² after the merge and 0.343 mm² with the OTAs' floorplans in the rows (`signoff run signoff/stage1.toml`). It is 0.045 mm², or 45%, over the plan's 0.1 mm². Besides what integrator1 leaves free (see the integrators' Layout section), integrator2 is 93.8 um narrower than the stage, so the flanks beside it hold about 29800 um² of empty room, 21% of stage1, and the tracks take 4000 um².

In the same run stage1 passes drc and lvs, with 506 devices and 26 ports in lvs. `make ringcheck` finds 1976 devices inside their rings, 1457 of integrator1 and 519 of integrator2.

### Settling steps

After the first build and each step of the plan's section Floorplan and settling we ran the spec check with the summer load. Its settle figures at ss with res and cap high, -40 C, 1.62 V:

| build | run | settle_x1 | settle_x2 |
|---|---|---|---|
| first build, each integrator in one row | `signoff run signoff/stage1.toml --only spec -j 3` | 26.03 ns | 24.82 ns |
| input capacitor merged into the DAC, arrays drawn apart, Cc of 2 units | `signoff run signoff/stage1.toml --only spec -j 3` | 18.33 ns | 20.59 ns |
| ota and ota2 as floorplans with about 10% more gm, integrators still in rows | `signoff run signoff/stage1.toml` | 16.93 ns | 18.85 ns |
| integrator1 and integrator2 as floorplans, stacked on one axis | `signoff run signoff/stage1.toml -j 3`, stopped in the sndr check after the settle and supply benches | 16.22 ns | 16.74 ns |
| integrator2 parted, switch_series of 38.4 um, ota2's CMFB sinks at 11.0 um, the antenna diode | `signoff run signoff/stage1.toml -j 4` | 16.08 ns | 16.45 ns |

The figures of every point of the current build are in Results. The floorplans of the integrators gave x2 the larger share, 2.11 ns against 0.71 ns for x1, because they took a quarter of the capacitance off x2 and half of it off integrator2's summing node, while x1 kept most of its own and integrator1's summing node and top plate lost a third and a quarter. `tclsh bench/stage1/nets.tcl stage1 build/extracted/stage1.spice`, after `signoff extract signoff/stage1.toml stage1` on each build, gives each side's total and the part between the sides:

| net in stage1 | integrators in rows | integrators' floorplans | current build |
|---|---|---|---|
| x1 | 350.74 and 358.14 fF, 14.28 fF between | 337.87 and 347.76 fF, 13.40 fF | 340.19 and 344.66 fF, 13.40 fF |
| summing node of integrator1 | 171.31 and 169.65 fF, 21.66 fF | 114.49 and 113.58 fF, 21.16 fF | 108.69 and 107.78 fF, 21.16 fF |
| top plate of integrator1 | 155.10 and 155.76 fF, 49.19 fF | 115.33 and 115.97 fF, 36.49 fF | 108.39 and 109.06 fF, 36.49 fF |
| folding nodes of ota | 137.92 and 138.97 fF, 4.78 fF | 137.92 and 138.96 fF, 4.78 fF | 137.92 and 138.96 fF, 4.78 fF |
| x2 | 186.45 and 187.33 fF, 5.08 fF | 143.70 and 142.01 fF, 4.01 fF | 143.96 and 141.81 fF, 4.01 fF |
| summing node of integrator2 | 115.85 and 114.72 fF, 8.36 fF | 56.38 and 55.83 fF, 7.88 fF | 56.35 and 55.81 fF, 7.88 fF |
| top plate of integrator2 | 52.42 and 52.27 fF, 11.64 fF | 48.74 and 49.42 fF, 11.64 fF | 48.74 and 49.42 fF, 11.64 fF |
| folding nodes of ota2 | 63.11 and 62.73 fF, 2.99 fF | 63.11 and 62.73 fF, 2.99 fF | 63.11 and 62.73 fF, 2.99 fF |

The rows are the build with the OTAs' floorplans, the floorplans the build before integrator2 was parted, and the current build adds the parting and switch_series of 38.4 um, which takes about 6 fF off each side of integrator1's summing node and top plate. Side P comes first, and FA stands for side P of the folding nodes. The bench leaves out the couplings to the other plates of a net's own capacitors, so its totals are lower than the sums of the integrators' Layout section.

### Settle bench

`tclsh bench/stage1/settle.tcl` runs the extracted stage1 with ideal phase, code, reference and input sources on the timing of the phase plan, with REFP at 1.3 V, REFN at 0.3 V, VCM at 0.8 V and VCMI at 1.1 V. X1P and X1N carry the summer's 0.15 pF a side and X2P and X2N its 0.075 pF a side, from the same table as the transfer bench. A power-up with the reset asserted seeds the transient's operating point, as in the transfer bench, and each CMFB gate starts at its sink bias. Six periods follow:

| period | P1 | P2 | input, code | measured |
|---|---|---|---|---|
| 0 | 19.5 ns | 20 ns | 0 V, 15 | reset |
| 1 | 19.5 ns | 60 ns | +0.5 V, 11 | x1 rises by 0.5 V in P2 |
| 2 | 60 ns | 60 ns | -0.5 V, 19 | Cs2 samples +0.5 V in P1; x1 falls by 0.5 V and x2 rises by 0.5 V in P2 |
| 3 | 19.5 ns | 20 ns | -0.5 V, 19 | x1 falls to -0.5 V |
| 4 | 60 ns | 60 ns | +0.5 V, 11 | Cs2 samples -0.5 V in P1; x2 falls by 0.5 V in P2 |
| 5 | 19.5 ns | 20 ns | 0 V, 15 | |

Each held phase keeps the plan's edges around it (P1D falls 0.5 ns after P1, P2 rises 9.5 ns after P1 falls, P2D falls 0.5 ns after P2). The input changes 1 ns after P1 rises in the period that samples it. In the first version it changed 20 ns before the period, as in the transfer bench, which falls inside a held P2, and the step coupled through the open input switches into x1 at 41 ns, past the band. The figure of a window is the time from the phase's rising edge after which the signal stays within 0.1% of the step of its value at the end of the window, by the procedure of the OTA step bench. settle.x1_ns and settle.x2_ns are the later of the two directions, settle.x1_cs2_ns that of the differential voltage across Cs2 (both bottom plates less both top plates, side N taking X1P), and the bench also prints x1_tau_ns, the time constant of x1's rising tail between its last exits from bands of 2% and 0.2%, and the output common modes less VCM at the end of the run. A window held less than 60 ns, a signal measured in one direction only, a missing record and every failure of the step procedure fail the run. tests/stage1.test holds the phase plan, the sequence, the choice of the later direction in both orders, cases 0.01 ns either side of settle_x1 and x1_cs2, a waveform that enters the band at 12 ns and leaves it again at 18 ns, the tail's time constant and the refusals.

### Supply bench

`tclsh bench/stage1/supply.tcl` clocks the extracted stage1, with the summer's capacitors of the settle bench, at fs = 20 MHz for one reset period and ten periods after it, with the inputs and codes of the first ten samples of the model's -6 dBFS run from its reset state (`python3 -m model.codes 10`). It averages the current into VDD over the ten periods by the trapezoid rule and prints supply.idd_ma, and the average currents drawn from REFP, REFN, VCM and VCMI. The averaging refuses a span that is not a whole number of periods, a record that does not cover it and a garbled value, and tests/stage1.test holds those cases and a current of known mean.

At the highest-current crossing, slow transistors with low passives at 125 C and 1.98 V, the stage draws 1.4592 mA, 41 uA under the 1.5 mA row and 16 uA under the 1.475 mA that the plan expected after the transconductance step. The figure is supply.idd_ma from `make -j3 crossings` on the build of commit 3441e25, which ran `tclsh bench/point.tcl FOLDER ss low 125 1.98 build/extracted/stage1.spice tclsh bench/stage1/supply.tcl`. The ac benches of ota and ota2 with their own bias read 0.9761 and 0.4740 mA at that point in the same run, 1.4501 mA together, so clocking the stage adds 9 uA. No current was taken back. The next highest crossings are fs and sf with low passives at 125 C and 1.98 V (1.3868 and 1.3744 mA).

### Results

On the current build (the integrators as floorplans, integrator2 parted, switch_series of 38.4 um, ota2's CMFB sinks at 11.0 um and the antenna diode on P1), `signoff run signoff/stage1.toml -j 4` ends SIGNOFF OPEN: every check passes but spec, where only sndr and sndr_mc fail, and both are on the pending list. Its settle and supply benches give:

| point | settle_x1 | settle_x2 | x1_cs2 | x1 tail τ | x1 common mode | x2 common mode | supply current | REFP | REFN |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | 13.97 ns | 13.43 ns | 7.90 ns | 1.64 ns | 7.9 mV | -17.2 mV | 0.722 mA | 23.0 uA | -23.5 uA |
| tt, -40 C, 1.98 V | 12.85 ns | 12.32 ns | 5.22 ns | 1.47 ns | 10.8 mV | -13.1 mV | 0.739 mA | 23.9 uA | -24.8 uA |
| tt, 125 C, 1.62 V | 11.63 ns | 13.85 ns | 7.92 ns | 1.43 ns | 4.1 mV | -29.0 mV | 1.192 mA | 24.3 uA | -24.7 uA |
| tt, 125 C, 1.98 V | 10.62 ns | 12.75 ns | 5.33 ns | 1.28 ns | 2.5 mV | -26.4 mV | 1.218 mA | 25.1 uA | -26.1 uA |
| ss, -40 C, 1.62 V | 16.08 ns | 16.45 ns | 17.72 ns | 1.86 ns | 9.1 mV | -17.0 mV | 0.658 mA | 24.0 uA | -24.8 uA |
| ss, -40 C, 1.98 V | 15.18 ns | 14.97 ns | 8.47 ns | 1.73 ns | 12.7 mV | -12.7 mV | 0.673 mA | 24.8 uA | -25.9 uA |
| ss, 125 C, 1.62 V | 13.75 ns | 15.48 ns | 15.77 ns | 1.71 ns | 6.6 mV | -27.7 mV | 1.128 mA | 25.4 uA | -26.0 uA |
| ss, 125 C, 1.98 V | 12.79 ns | 14.37 ns | 7.67 ns | 1.57 ns | 5.9 mV | -25.2 mV | 1.152 mA | 26.1 uA | -27.3 uA |
| ff, -40 C, 1.62 V | 12.22 ns | 10.95 ns | 5.96 ns | 1.46 ns | 3.5 mV | -19.2 mV | 0.798 mA | 22.1 uA | -22.5 uA |
| ff, -40 C, 1.98 V | 11.22 ns | 10.05 ns | 3.78 ns | 1.30 ns | 6.1 mV | -13.7 mV | 0.818 mA | 23.2 uA | -23.9 uA |
| ff, 125 C, 1.62 V | 10.12 ns | 12.34 ns | 6.03 ns | 1.24 ns | 0.6 mV | -30.4 mV | 1.268 mA | 23.6 uA | -23.9 uA |
| ff, 125 C, 1.98 V | 9.05 ns | 11.24 ns | 3.77 ns | 1.08 ns | -2.2 mV | -27.5 mV | 1.303 mA | 24.3 uA | -25.1 uA |

settle_x1 and settle_x2 hold at every point, by the least at ss, -40 C, 1.62 V with 16.08 and 16.45 ns, 3.92 and 3.55 ns inside the 20 ns. x1_cs2 holds with 17.72 ns there against 19.5 ns. That point took 11.04 ns on the build before integrator2 was parted. The voltage on Cs2 settles within about 10 ns and then drifts with x1's common mode over the held phase by close to the band, so the figure jumps between builds. supply_current holds with 1.303 mA at ff, 125 C, 1.98 V against 1.5 mA. integrator1's gain error is at most -0.538% (ff, 125 C, 1.62 V) and its common mode within 11.2 mV, and integrator2's at most -0.905% at the same point with its common mode between -34.4 and -7.8 mV.

The tables below are from earlier builds.

On the OTAs' floorplans with the transconductance step (see OTAs), after the merge of the input and DAC capacitors, with the arrays apart, Cc of 2 units and the summer load, `signoff run signoff/stage1.toml --only spec -j 3` gives:

| point | settle_x1 | settle_x2 | x1_cs2 | x1 tail τ | x1 common mode | x2 common mode | supply current | REFP | REFN |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | 15.14 ns | 15.75 ns | 7.61 ns | 1.82 ns | 4.8 mV | -2.3 mV | 0.723 mA | 27.5 uA | -27.9 uA |
| tt, -40 C, 1.98 V | 14.02 ns | 14.64 ns | 5.30 ns | 1.65 ns | 5.2 mV | -1.8 mV | 0.740 mA | 28.5 uA | -29.2 uA |
| tt, 125 C, 1.62 V | 12.91 ns | 16.43 ns | 7.88 ns | 1.63 ns | 15.6 mV | 2.0 mV | 1.190 mA | 28.9 uA | -29.1 uA |
| tt, 125 C, 1.98 V | 12.03 ns | 15.25 ns | 5.52 ns | 1.50 ns | 14.4 mV | 1.5 mV | 1.217 mA | 29.7 uA | -30.5 uA |
| ss, -40 C, 1.62 V | 16.93 ns | 18.85 ns | 10.87 ns | 1.99 ns | 5.1 mV | -1.6 mV | 0.659 mA | 28.5 uA | -29.1 uA |
| ss, -40 C, 1.98 V | 15.92 ns | 17.35 ns | 8.43 ns | 1.84 ns | 5.2 mV | -1.2 mV | 0.674 mA | 29.4 uA | -30.3 uA |
| ss, 125 C, 1.62 V | 14.79 ns | 18.04 ns | 10.48 ns | 1.87 ns | 16.2 mV | 2.1 mV | 1.126 mA | 30.0 uA | -30.3 uA |
| ss, 125 C, 1.98 V | 14.00 ns | 16.81 ns | 7.88 ns | 1.75 ns | 14.6 mV | 1.4 mV | 1.151 mA | 30.8 uA | -31.7 uA |
| ff, -40 C, 1.62 V | 13.62 ns | 13.16 ns | 5.83 ns | 1.67 ns | 1.6 mV | -3.6 mV | 0.798 mA | 26.7 uA | -26.9 uA |
| ff, -40 C, 1.98 V | 12.61 ns | 12.26 ns | 3.96 ns | 1.52 ns | 3.6 mV | -2.0 mV | 0.819 mA | 27.8 uA | -28.3 uA |
| ff, 125 C, 1.62 V | 11.57 ns | 14.93 ns | 6.12 ns | 1.47 ns | 14.5 mV | 2.5 mV | 1.267 mA | 28.2 uA | -28.2 uA |
| ff, 125 C, 1.98 V | 10.47 ns | 13.70 ns | 4.09 ns | 1.30 ns | 13.7 mV | 2.3 mV | 1.301 mA | 29.0 uA | -29.6 uA |

settle_x1 and settle_x2 hold at every point, by the least at ss, -40 C, 1.62 V, where x1 settles in 16.93 ns and x2 in 18.85 ns, and signoff/pending lost both rows. x1_cs2 holds with 10.87 ns against 19.5 ns, and supply_current with 1.301 mA at ff, 125 C, 1.98 V against 1.5 mA. On the floorplans alone, before the merge and the arrays apart came to this branch and with the sizes of the row, the same run gave 25.18 ns for x1 and 23.92 ns for x2 at ss, -40 C, 1.62 V, against 26.03 and 24.82 ns in the first build with the summer load, and x1 missed at seven points and x2 at six. The tables below are from the runs before these changes.

`signoff run signoff/stage1.toml --only spec -j 3`, with the summer load, gives:

| point | settle_x1 | settle_x2 | x1_cs2 | x1 tail τ | x1 common mode | x2 common mode | supply current | REFP | REFN |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | 23.37 ns | 21.03 ns | 8.45 ns | 2.99 ns | 7.0 mV | -0.3 mV | 0.669 mA | 32.9 uA | -32.4 uA |
| tt, -40 C, 1.98 V | 21.69 ns | 19.78 ns | 6.51 ns | 2.75 ns | 8.1 mV | 1.0 mV | 0.685 mA | 34.0 uA | -33.6 uA |
| tt, 125 C, 1.62 V | 20.04 ns | 21.73 ns | 8.40 ns | 2.64 ns | 16.4 mV | 2.0 mV | 1.101 mA | 34.3 uA | -33.8 uA |
| tt, 125 C, 1.98 V | 18.88 ns | 20.47 ns | 6.38 ns | 2.48 ns | 14.9 mV | 1.3 mV | 1.126 mA | 35.3 uA | -35.0 uA |
| ss, -40 C, 1.62 V | 26.03 ns | 24.82 ns | 10.98 ns | 3.28 ns | 8.2 mV | 3.3 mV | 0.610 mA | 34.2 uA | -34.0 uA |
| ss, -40 C, 1.98 V | 24.46 ns | 23.20 ns | 9.09 ns | 3.06 ns | 8.8 mV | 3.7 mV | 0.624 mA | 35.2 uA | -35.0 uA |
| ss, 125 C, 1.62 V | 22.93 ns | 23.69 ns | 10.71 ns | 3.03 ns | 17.5 mV | 4.7 mV | 1.042 mA | 35.7 uA | -35.3 uA |
| ss, 125 C, 1.98 V | 21.89 ns | 22.38 ns | 8.53 ns | 2.88 ns | 15.5 mV | 3.6 mV | 1.065 mA | 36.7 uA | -36.5 uA |
| ff, -40 C, 1.62 V | 21.24 ns | 17.72 ns | 7.09 ns | 2.75 ns | 3.6 mV | -5.2 mV | 0.738 mA | 31.8 uA | -31.2 uA |
| ff, -40 C, 1.98 V | 19.77 ns | 16.70 ns | 5.60 ns | 2.54 ns | 6.0 mV | -2.5 mV | 0.758 mA | 33.1 uA | -32.4 uA |
| ff, 125 C, 1.62 V | 18.03 ns | 19.89 ns | 6.92 ns | 2.38 ns | 15.2 mV | -0.7 mV | 1.172 mA | 33.3 uA | -32.7 uA |
| ff, 125 C, 1.98 V | 16.61 ns | 18.54 ns | 5.21 ns | 2.18 ns | 14.0 mV | -0.9 mV | 1.205 mA | 34.3 uA | -33.8 uA |

The arrays drawn for low coupling with Cc of 2 units (see the integrators' Layout section) gave the table below in `signoff run signoff/stage1.toml --only drc,lvs,pex,lef,rebuilt,spec -j 2`, on a branch without the summer load:

| point | settle_x1 | settle_x2 | x1_cs2 | x1 tail τ | x1 common mode | x2 common mode | supply current | REFP | REFN |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | 18.66 ns | 15.70 ns | 7.57 ns | 2.34 ns | 10.2 mV | 0.1 mV | 0.669 mA | 32.9 uA | -32.4 uA |
| tt, -40 C, 1.98 V | 17.26 ns | 14.64 ns | 5.34 ns | 2.14 ns | 9.9 mV | 0.7 mV | 0.685 mA | 34.0 uA | -33.6 uA |
| tt, 125 C, 1.62 V | 16.09 ns | 16.38 ns | 7.88 ns | 2.09 ns | 21.4 mV | 4.1 mV | 1.101 mA | 34.3 uA | -33.8 uA |
| tt, 125 C, 1.98 V | 15.07 ns | 15.19 ns | 5.59 ns | 1.95 ns | 19.5 mV | 3.6 mV | 1.126 mA | 35.3 uA | -35.0 uA |
| ss, -40 C, 1.62 V | 21.24 ns | 19.12 ns | 10.41 ns | 2.63 ns | 10.6 mV | 3.2 mV | 0.610 mA | 34.2 uA | -34.0 uA |
| ss, -40 C, 1.98 V | 19.87 ns | 17.49 ns | 8.49 ns | 2.44 ns | 9.8 mV | 3.3 mV | 0.624 mA | 35.2 uA | -35.0 uA |
| ss, 125 C, 1.62 V | 18.76 ns | 18.16 ns | 10.31 ns | 2.44 ns | 22.0 mV | 6.7 mV | 1.042 mA | 35.7 uA | -35.3 uA |
| ss, 125 C, 1.98 V | 17.82 ns | 16.91 ns | 7.97 ns | 2.31 ns | 19.8 mV | 5.8 mV | 1.065 mA | 36.7 uA | -36.5 uA |
| ff, -40 C, 1.62 V | 16.64 ns | 12.96 ns | 5.93 ns | 2.11 ns | 7.3 mV | -4.8 mV | 0.739 mA | 31.8 uA | -31.2 uA |
| ff, -40 C, 1.98 V | 15.41 ns | 12.05 ns | 4.01 ns | 1.94 ns | 8.3 mV | -2.8 mV | 0.758 mA | 33.1 uA | -32.4 uA |
| ff, 125 C, 1.62 V | 14.21 ns | 14.70 ns | 6.20 ns | 1.84 ns | 20.2 mV | 1.1 mV | 1.173 mA | 33.3 uA | -32.7 uA |
| ff, 125 C, 1.98 V | 12.99 ns | 13.55 ns | 4.09 ns | 1.67 ns | 18.7 mV | 1.2 mV | 1.205 mA | 34.3 uA | -33.8 uA |

REFP delivers 31.8 to 36.7 uA and REFN takes back as much, VCM takes up 0.4 to 0.9 uA and VCMI delivers about 0.1 uA. The row x1_cs2 holds at every point, with 10.98 ns at ss, -40 C, 1.62 V against 19.5 ns, and supply_current holds with 1.205 mA at ff, 125 C, 1.98 V against 1.5 mA. The summer load left every supply current of the table as it was, because the OTAs are class A. The highest-current point of the specification's ranges is the crossing of slow transistors with low passives at 125 C and 1.98 V, where `make crossings` reads 0.889 mA for ota and 0.452 mA for ota2 with their bias, 1.341 mA together, 9 uA under the plan's line of 1.35 mA.

settle_x1 and settle_x2 miss the 20 ns at eight and seven of the twelve points, by the most at ss, -40 C, 1.62 V, where x1 settles in 26.03 ns and x2 in 24.82 ns. The summer load added 1.5 to 1.9 ns to x1 and 1.8 to 2.0 ns to x2 over the run without it (24.15 and 22.81 ns at that point, when x1 missed at five points and x2 at four). At ss, -40 C, 1.62 V the OTA alone (ota_step) takes 14.88 ns, while x1's tail has a time constant of 3.28 ns against 1.66 ns in the step bench. The difference is the capacitance that the step bench leaves out, and most of it is coupling between the two sides of a differential node, which counts twice in its differential load:

Without the summer load and with the arrays apart, settle_x2 held at every point, at worst 19.13 ns at ss, -40 C, 1.62 V, and settle_x1 missed only there, with 21.24 ns. In the first build's run x1 took 24.15 ns and x2 22.81 ns at that point, and x1 missed at five points and x2 at four. At that point the OTA alone (ota_step) takes 14.88 ns, while x1's tail has a time constant of 2.63 ns (3.03 ns in the first build) against 1.76 ns in the step bench. The difference is the capacitance that the step bench leaves out, and in the first build most of it was coupling between the two sides of a differential node, which counts twice in its differential load:

| coupling in the extracted stage1 | first build | each side's rows together (trial) | arrays apart, Cc of 2 units | where, in the first build |
|---|---|---|---|---|
| X1P to X1N | 125.7 fF | 119.7 fF | 71.8 fF | 57 fF in ota's interleaved output buses, 54 fF in ci1, most of it between the group lines of the two sides, which share each channel of the array over its height, and 11 fF in the CMFB capacitors |
| TOPP to TOPN | 72.9 fF | 66.7 fF | 72.9 fF | 43 fF in dac5, 12 fF in cs1 |
| SUMP to SUMN | 42.2 fF | 18.1 fF | 32.1 fF | 30 fF in ci1's rows, and the OTA's input |
| X2P to X2N | 52.0 fF | 50.5 fF | 29.9 fF | 24 fF in ota2 |

Without the summer load, removing the three couplings of the first integrator from the extracted netlist took x1 at ss, -40 C, 1.62 V from 24.16 to 19.70 ns (a one-off run outside the project's benches), and X1P to X1N alone to 21.02 ns. As a first attempt we kept each side's rows together in cs1, ci1, cs2 and ci2 (P P P P N N N N), which the second column gives. In `signoff run signoff/stage1.toml`, still without the summer load, x1 then settled in 23.61 ns and x2 in 21.73 ns at ss, -40 C, 1.62 V, but the first integrator's offset drift rose from about +90 to about +250 uV a period, which doubled the pole error that the transfer test prints (up to 9740 ppm), and TOPP held 8.8 fF more than TOPN, because dac5's edge rows were no longer offset by cs1's. The same change in the CMFB capacitors took another 12 fF off X1P to X1N but broke met4.5b where the integrators' drops meet them. For 0.5 ns of settling we did not keep it, and the arrays stay interleaved. The next attempts, in order:

After the merge of the input and DAC capacitors (a run on the branch of the merge, which did not have the summer load, the sides apart or Cc of 2 units yet), the same run gave:

| tt, -40 C, 1.62 V | 17.59 ns | 19.12 ns | 8.03 ns | 2.11 ns | 9.4 mV | 0.2 mV | 0.669 mA | 27.5 uA | -27.9 uA |
| tt, -40 C, 1.98 V | 16.55 ns | 17.89 ns | 6.01 ns | 1.97 ns | 10.0 mV | 1.4 mV | 0.685 mA | 28.5 uA | -29.2 uA |
| tt, 125 C, 1.62 V | 14.91 ns | 19.83 ns | 8.15 ns | 1.88 ns | 20.3 mV | 2.8 mV | 1.101 mA | 28.9 uA | -29.1 uA |
| tt, 125 C, 1.98 V | 14.02 ns | 18.53 ns | 6.03 ns | 1.75 ns | 18.5 mV | 2.0 mV | 1.126 mA | 29.7 uA | -30.5 uA |
| ss, -40 C, 1.62 V | 19.98 ns | 22.83 ns | 10.70 ns | 2.37 ns | 9.8 mV | 3.7 mV | 0.609 mA | 28.5 uA | -29.1 uA |
| ss, -40 C, 1.98 V | 18.53 ns | 21.20 ns | 8.83 ns | 2.15 ns | 9.9 mV | 4.0 mV | 0.624 mA | 29.4 uA | -30.3 uA |
| ss, 125 C, 1.62 V | 17.05 ns | 21.81 ns | 10.51 ns | 2.15 ns | 20.5 mV | 5.3 mV | 1.042 mA | 30.0 uA | -30.3 uA |
| ss, 125 C, 1.98 V | 16.28 ns | 20.48 ns | 8.29 ns | 2.05 ns | 18.2 mV | 4.1 mV | 1.065 mA | 30.8 uA | -31.7 uA |
| ff, -40 C, 1.62 V | 15.95 ns | 15.97 ns | 6.54 ns | 1.96 ns | 7.2 mV | -4.4 mV | 0.738 mA | 26.7 uA | -26.9 uA |
| ff, -40 C, 1.98 V | 14.82 ns | 14.94 ns | 4.93 ns | 1.80 ns | 9.0 mV | -2.0 mV | 0.758 mA | 27.8 uA | -28.3 uA |
| ff, 125 C, 1.62 V | 13.39 ns | 17.95 ns | 6.56 ns | 1.70 ns | 20.3 mV | 0.2 mV | 1.172 mA | 28.2 uA | -28.2 uA |
| ff, 125 C, 1.98 V | 12.29 ns | 16.66 ns | 4.74 ns | 1.54 ns | 18.8 mV | -0.1 mV | 1.205 mA | 29.0 uA | -29.6 uA |

The table is from the run after the merge of the input and DAC capacitors (see below). REFP delivers 26.7 to 30.8 uA and REFN takes back as much within 1 uA, against 31.8 to 36.7 uA before the merge, VCM takes between -0.3 and 0.8 uA and VCMI delivers under 0.1 uA. The row x1_cs2 holds at every point, and supply_current holds with 1.205 mA at ff, 125 C, 1.98 V against 1.5 mA. The highest-current point of the specification's ranges is the crossing of slow transistors with low passives at 125 C and 1.98 V, where `make crossings` reads 0.889 mA for ota and 0.452 mA for ota2 with their bias, 1.341 mA together, 9 uA under the plan's line of 1.35 mA.

settle_x1 holds at every point, by the least at ss, -40 C, 1.62 V (19.98 ns), and settle_x2 misses the 20 ns at the four ss points, by the most at ss, -40 C, 1.62 V (22.83 ns). Before the merge x1 took 24.15 ns there and missed at five points. At that point the OTA alone (ota_step) takes 14.88 ns, while x1's tail has a time constant of 2.37 ns (3.03 ns before the merge) against 1.76 ns in the step bench. The difference is the capacitance that the step bench leaves out, and much of it is coupling between the two sides of a differential node, which counts twice in its differential load:

| coupling in the extracted stage1 | before the merge | each side's rows together (trial before the merge) | after the merge | where |
|---|---|---|---|---|
| X1P to X1N | 125.7 fF | 119.7 fF | 125.1 fF | 57 fF in ota's interleaved output buses, 54 fF in ci1, most of it between the group lines of the two sides, which share each channel of the array over its height, and 11 fF in the CMFB capacitors |
| TOPP to TOPN | 72.9 fF | 66.7 fF | 49.2 fF | before the merge 43 fF in dac5 and 12 fF in cs1, after it 36 fF in dac5 |
| SUMP to SUMN | 42.2 fF | 18.1 fF | 42.2 fF | 30 fF in ci1's rows, and the OTA's input |
| X2P to X2N | 52.0 fF | 50.5 fF | 52.0 fF | 24 fF in ota2 |

Before the merge, removing the three couplings of the first integrator from the extracted netlist took x1 at ss, -40 C, 1.62 V from 24.16 to 19.70 ns (a one-off run outside the project's benches), and X1P to X1N alone to 21.02 ns. As a first attempt we kept each side's rows together in cs1, ci1, cs2 and ci2 (P P P P N N N N), which the second column gives. In `signoff run signoff/stage1.toml` x1 then settled in 23.61 ns and x2 in 21.73 ns at ss, -40 C, 1.62 V, but the first integrator's offset drift rose from about +90 to about +250 uV a period, which doubled the pole error that the transfer test prints (up to 9740 ppm), and TOPP held 8.8 fF more than TOPN, because dac5's edge rows were no longer offset by cs1's. The same change in the CMFB capacitors took another 12 fF off X1P to X1N but broke met4.5b where the integrators' drops meet them. For 0.5 ns of settling we did not keep it, and the arrays stay interleaved. The merge (below) was the next step, and the attempts that follow it are, in order:

1. Run each array's group lines of the two sides in channels of their own, or with a VSS line between them, and end each line at its group's last unit instead of the array's top (ci1, cs2, ci2 and the DAC's bits).
2. Lay ota's and ota2's output buses so that OUTP and OUTN do not run side by side in the mirrors.
3. With both, add up to 10% to gm1 and gm2, which the 1.5 mA row allows (0.09 mA for gm1 at the highest point) but the plan's 1.35 mA line does not.

### Merged input and DAC capacitors

The first measure in the plan's section Floorplan and settling merges the input capacitor into the DAC: Cs1 became the DAC's MSB group (see Integrators). cs1, its two common switches and the MSB's two reset switches left integrator1, and Cs1's input switches now drive the MSB group. The table gives the step at ss with res and cap high, -40 C, 1.62 V. The settle figures before it are from `tclsh bench/point.tcl` with bench/stage1/settle.tcl at that point on the extracted stage1 of the build just before the merge, and those after it from `signoff run signoff/stage1.toml --only spec`.

| at ss, -40 C, 1.62 V | before the merge | after the merge |
|---|---|---|
| settle_x1 | 24.15 ns | 19.98 ns |
| settle_x2 | 22.81 ns | 22.83 ns |
| x1_cs2 | 10.76 ns | 10.70 ns |
| x1 tail τ | 3.03 ns | 2.37 ns |
| units on the input of a side | 48 | 32 |
| β1 by hand | 0.289 | 0.348 |
| area of integrator1 and stage1 (LEF) | 0.176 and 0.336 mm² | 0.155 and 0.302 mm² |

β1 by hand is Ci1 / (Ci1 + Cin + Cp) at cap high, with the unit at 31.28 fF, on `signoff extract` of integrator1. We summed the C lines of a side's top plate and virtual ground, which the series switch joins in φ2. A coupling between the two drops out, couplings to the DAC's and Cs1's bottom plates count in Cin, those to the side's own output count in Ci1, and those to the other side's top plate and virtual ground count once more, because a coupling between the sides counts twice in the differential load. Cp adds the conducting series switch (0.323 pF) and the open top-plate and reset switches (0.016 and 0.006 pF) from the switch table, and the input pair's gate at ss, -40 C (0.17 pF, see Input device).

| a side, cap high | before the merge | after the merge |
|---|---|---|
| Ci1, 32 units and 43.2 fF to the output | 1044.1 fF | 1044.2 fF |
| Cin, the units and their bottom plates' wiring to the top plate | 1566.8 fF (48 units, 65.4 fF) | 1044.9 fF (32 units, 44.0 fF) |
| other wiring of the joined node | 367.3 fF | 302.1 fF |
| couplings to the other side, counted once more | 115.1 fF | 91.4 fF |
| switches and gate | 515 fF | 515 fF |
| Cp | 997 fF | 908 fF |
| β1 | 0.289 | 0.348 |

The plan expected β1 to rise from 0.289 to 0.340 and settle_x1 to fall by about 3.6 ns. The wiring fell with Cs1's array and its part of the channel, so β1 rose further and x1 gained 4.17 ns. The top plates' coupling fell from 72.9 to 49.2 fF: 36.5 fF in dac5, against 43.5 fF when side P had both edge rows, and the rest in the two top plate tracks above the parts and their risers. settle_x1 now holds at every point, though with 0.02 ns to spare at ss, -40 C, 1.62 V, so signoff/pending lost its row. integrator2 is unchanged, and x2 stays within 0.03 ns of its figure before.

Attempt 1 is done for ci1, ci2 and the CMFB capacitors, and Cc is halved (see the integrators' Layout section). cs1 is left as it was, because it merges into the DAC, and dac5 keeps its drawing. The last column of the table above and the results come from `signoff extract signoff/stage1.toml stage1` and the run above: X1P and X1N total 414.1 and 419.2 fF in stage1 (517.0 and 520.5 fF in the first build), and x1 at ss, -40 C, 1.62 V took 21.24 ns against 24.15 ns.

### Hand checks

- Settling. At tt, 27 C, 1.8 V the bench gives x1_tau_ns = 2.656 ns with the summer load (`tclsh bench/point.tcl` at that point, tt with nominal passives), 2.427 ns without it. ota's ac bench gives gm1 = 2.728 mS there. From the extraction, the virtual ground of a side carries its own wiring (252.6 fF), the top plate's wiring joined through the series switch (252.5 fF), the cross couplings counted once more (42.2 and 72.9 fF), the conducting series switch (0.323 pF from the switch table), the input pair's gate (0.148 pF) and the open top-plate and reset switches (0.022 pF), so Cp = 1.113 pF and β1 = 895.8 / (895.8 + 1343.7 + 1113) = 0.267. The output carries its wiring (517.0 fF in stage1), the X1P to X1N coupling once more (125.7 fF), the CMFB's 4 units (107 fF), about 0.1 pF of the OTA's own drains and 0.02 pF of open switches, Ci1 (1 - β1) = 656 fF and the summer's 0.15 pF, 1.68 pF in all. C / (β1 gm1) = 2.31 ns, 13% under the bench. The hand figure leaves out the series switch's resistance and the OTA's second pole.
- Settling after the merge (a run on the branch of the merge, which did not have the summer load, the sides apart or Cc of 2 units yet). At tt, 27 C, 1.8 V the bench gives x1_tau_ns = 1.872 ns (`tclsh bench/point.tcl` at that point, build/hand/settle_tt), and gave 2.427 ns before it. ota's ac bench gives gm1 = 2.728 mS there. From the extraction after the merge, with the unit at 26.645 fF, a side's joined top plate and virtual ground carry Ci1 (895.9 fF), the DAC (896.6 fF) and Cp of 886 fF, counted as for β1 in the First stage section but with the gate at 0.148 pF, so β1 = 0.334. The output carries its wiring less its coupling to Ci1's plate (471.2 fF in stage1), the X1P to X1N coupling once more (125.1 fF), the CMFB's 4 units (107 fF), about 0.1 pF of the OTA's own drains and 0.02 pF of open switches, and Ci1 (1 - β1) = 597 fF, 1.42 pF in all. C / (β1 gm1) = 1.56 ns, 17% under the bench. The hand figure leaves out the series switch's resistance and the OTA's second pole. Before the merge the same check, with the top plate's and virtual ground's totals taken whole, gave 2.09 ns, 14% under the bench.
- Supply. At tt, 27 C, 1.8 V the bench gives 0.8386 mA with and without the summer load, and the ac benches of ota and ota2 at the same point 0.5515 and 0.2804 mA, 0.8319 mA together. The stage draws 0.8% more, within the 3% of the check. The rest is the leakage and the switching of the inverters and switches, whose gates the ideal phase sources drive.

## DAC steps and SNDR

The sndr rows take the behavioural loop of the model (the model notes) and feed it, at each point, with what the extracted stage1 measures there: the DAC's levels at the major carries and the transfer curves of both integrators. Both come from one transient run of the stage, which `tclsh bench/stage1/sndr.tcl` makes and then hands to `python3 -m model.sndr`. `tclsh bench/stage1/dac_step.tcl` makes the DAC steps on their own. Both read the extraction with its parallel devices merged, as the transfer bench does, and run ngspice with KLU at reltol 1e-5 and trtol 100. rshunt (1e12 Ω from every node to ground) gives a floating node a path for the operating point. Without it the plate of an opened unit (see Planted fault) made ngspice's gmin stepping fail, and the operating point it then found left the integrator with about 70% of its gain.

### DAC step bench

Every step is taken from reset at the input that cancels the code's nominal level, U = (k - 15)/8, so x1 moves by less than a millivolt and every step starts and ends at the same x1 (finding R2 of the design review). The codes are 7, 8 and 11 to 17, which give the carries 7 to 8, 11 to 12, 13 to 14, 15 to 16 and 16 to 17, and a last step of code 15 at 0.05 V gives the integrator's own gain. The run is a reset period, one period a step and one period to read the last step in, twelve periods in all.

| time in a step's period | event |
|---|---|
| 10.0 ns | x1 of the step before is read, while it holds |
| 10.2 ns | the input and the code of this step change |
| 10.5 to 14.0 ns | RST asserted, which resets both integrators |
| 19.5 and 20.0 ns | P1 and P1D fall, 9.3 ns after the input changed |
| 28.5 ns | x1 is read before the step |
| 29.0 to 49.5 ns | P2 and P2D, the step |

The code changes in φ1, earlier than the stage benches change it (5 ns before P2), and still within the timing of the plan, which lets D change once P2D has fallen. With the code changed 5 ns before P2, the code lines coupled into the floating top plates and each step carried part of the code before it. At tt, 27 C, 1.8 V (a one-off run on the build of commit 7ed5759, `tclsh bench/point.tcl`) w2 read 4.0012 against 3.9997 with the code changed in φ1, and the weights moved by at most 4e-5 LSB when the steps were taken in reverse order or each after a period of its own code. With the input changed at 15.2 ns, 4.3 ns before P1 falls, the top plates did not settle through switch_top (460 Ω onto 1.5 pF) and the gain step read 0.4% high.

Each level, in units of the reference, is the input less the x1 change over a1 times the integrator's gain, and the gain is the gain step less the code-15 step. A set bit adds its weight and a clear one takes it off, so 8 (L(k + 1) - L(k)), the carry's step in sixteenths, is twice its bit less twice every bit below it. The carry 16 to 17 gives the LSB, 13 to 14 w1 - w0, 11 to 12 w2 - w1 - w0, 7 to 8 w3 less the three below and 15 to 16 w4 less the four below, and the fixed unit is 16 L(15) plus the step of the carry 15 to 16. An offset common to every step moves only the fixed unit, and a DAC larger than the input by a common factor only scales the weights. The bench prints:

| figure | what |
|---|---|
| weight_0 to weight_4 | the bit weights, scaled so that the five bits hold 31 LSB |
| fixed_unit | the fixed unit in the same LSB |
| msb_error | the MSB against the four bits below it and one LSB more, as the major carry sees it, a fraction |
| worst_error_pct | the largest such error of bits 1 to 4 with its sign, in % |

In comment lines it gives the gain, the size of one LSB against a sixteenth of the input capacitor and every level.

tests/sndr.test holds the derivation on known levels: binary weights read binary, an MSB 1e-4 heavy reads msb_error 1e-4, a common scale and an offset move only what they must, the larger of two unequal errors is found first and last and on a lower bit and on the MSB, gains of 0.499 and 1.501 of a1 fail while 0.501 is taken, and a missing code, a garbled x1, a missing step, a code stepped twice, a run without the gain step and carries that give a negative weight fail. It also holds a garbled, a missing and a short record.

#### Ideal capacitors

tests/cases/stage1_ideal.spice is stage1 with ideal capacitors of 26.645 fF units, switches of 100 Ω on and 1e12 Ω off that turn smoothly around 0.9 V, and amplifiers of gain 1e7, with Cs1 apart from the DAC, and tests/cases/stage1_ideal_merged.spice has the MSB group sampling the input in φ1 as the merged integrator1 does, so the bench serves both. Its nets carry the names of the flat extraction, so the power-up seed finds the CMFB nodes. At tt, 27 C, 1.8 V both give the binary weights within 1e-7 (msb_error 1.2e-8 and -6.1e-8). The tests hold both within 1e-5, an MSB 1.2e-5 heavy past 1e-5 and one 0.8e-5 heavy inside it.

#### Resolution and time step

At tt, 27 C, 1.8 V on the build of commit 7ed5759, with the code changed in φ1 (one-off runs with the bench's procedures and other options):

| ngspice options | msb_error | run |
|---|---|---|
| reltol 1e-5, trtol 7 (default) | 1.474e-4 | 87 s |
| reltol 1e-5, trtol 100 | 1.471e-4 | 52 s |
| reltol 1e-5, trtol 300 | 1.579e-4 | 45 s |
| reltol 1e-5, trtol 1000 | 1.719e-4 | 33 s |
| reltol 1e-5, vntol 1e-5, trtol 40 | 1.503e-4 | 66 s |
| reltol 1e-5, trtol 7, every φ2 held 60 ns | 1.443e-4 | |

With the code changed before P2 (the first version), reltol 1e-6 gave the weights of reltol 1e-5 within 3e-5 LSB, and Gear integration at 1e-5 msb_error 1.35e-4 against 1.50e-4. We keep trtol 100, which moves msb_error by 3e-7, or 0.3 uV of x1, well inside the 0.1 mV of x1 (1e-4 of the MSB) that the steps must resolve.

On the build of commit c39a02c trtol 100 scatters the steps far more than that comparison showed. At tt, 27 C, 1.8 V (`tclsh bench/point.tcl` with the bench on copies of the extraction), moving four C lines of a bias node of ota2 to VSS (4.0 fF, which no step can see) took msb_error from 1.3408e-4 to 2.0638e-4, and moving seven others (1.7 fF) took it to 2.0446e-4. The decks of the unchanged extraction and of the first copy gave 1.0199e-4 and 1.1326e-4 at trtol 7. In a deck with 20 periods of code 15 at 0 V ahead of the steps (trtol 100), the same step moved x1 by -47 to -62 uV in 15 periods and by -25 to -125 uV in the other five. A step at trtol 100 therefore carries a scatter of some tens of uV, and msb_error one of several 1e-5, which the sndr row, fed by the same options, inherits. The output common mode also settles over about ten periods after the power-up (x1p at the end of the reset rose from 0.79525 to 0.8009 V in that deck), so the first steps see a drift.

### SNDR bench

One run at each point carries both measurements, seventeen periods in all: a reset period, six transfer periods and the nine DAC steps of the codes of the carries (without the gain step), and a period to read the last step in.

| transfer period | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| x1 after it | +0.15 V | +0.15 V (hold) | 0 | -0.15 V | -0.15 V (hold) | 0 |
| code, input | 13, 0.05 V | 15, 0 | 17, -0.05 V | 17, -0.05 V | 15, 0 | 13, 0.05 V |
| x2 after it, about | 0 | 0.15 V | 0.30 V | 0.30 V | 0.15 V | 0 |

Each move takes the code whose nominal level leaves the smallest input. Every transfer period is an equation of x1 at its start, x1' = p(x1) x1 + g(x1) a1 (U - L(k)), with L(k) the level that the DAC steps measured for its code, so x1's offset sits in L(15) and with it in the fixed unit. Every period is also an equation of x2, x2' - δ2 = p2(x2) x2 + g2(x2) x1, with x1 as it holds in φ1 and δ2 x2's own change a period with x1 near zero, which the DAC steps give, because the reset clears both integrators. The equations that the nominal loop plans at one start form a level, the mean of their measured starts, so that a stage whose offset or DAC error takes x1 and x2 off their targets keeps its levels. A level planned at least 20 mV from zero whose inputs (times a1 or a2) spread at least 20 mV gives its gain and pole by least squares. A level that falls short is left out, and fewer than two levels, or levels that do not rise with their plans, fail the run. We first grouped the equations by their measured starts, and in the Monte Carlo samples, whose offsets moved x2 by tens of millivolts, x2's equations fell apart into levels of one equation each. The short form gives x1 at ±0.15 V (a hold and a move each) and x2 at 0.15 and 0.30 V (two inputs each). The levels take x1's gain at zero, which the x1 curve gives, so the bench derives them twice.

We take the offset out of the pole because the model applies pole(x) x between the levels. The transfer bench's pole, the share of the output that survives a hold, holds an offset of about 90 uV a period as a pole that differs by about 1e-3 between -0.1 and +0.1 V, and the model turns that into a nonlinearity: poles of 0.9975, 0.9965, 0.9985 and 0.9982 at -0.3, -0.1, 0.1 and 0.3 V gave 80.8 dB against 98.0 dB with a flat pole (a one-off model run).

The noise terms take their capacitors from the extraction at the point's cap corner (the kit's area term and width offset with corner_factor 1), each the mean of the two sides:

| key | what |
|---|---|
| cs1 | the capacitor that samples the input with its wiring to the top plate: cs1's units before the merge, the MSB group after it |
| cdac | every group on integrator1's top plate with its wiring |
| cs2 | integrator2's sampling capacitor with its wiring |
| ci1 | Ci1 with the C lines between its plates |
| cp1 | the summing node's and the top plate's C lines less their own MiMs' plates, each coupling between the sides once more, and 0.493 pF of switch and gate capacitance |
| cl1 | x1's C lines on the same rule, Cc, the summer's 0.15 pF and 0.12 pF of drains and open switches |

The switch, gate and drain capacitance is not in the extraction, and the bench takes it from the hand check of the settle bench at tt (First stage, Hand checks).

The bench writes sndr.json (the weights in LSB, the fixed unit, both curves, the six capacitors and the point's temperature), runs the model with $PYTHON or python3 and prints sndr_db, sndr_d4_db, sndr_thermal_db and sndr_corrected_db, with the DAC step figures and the curves in comment lines. A level missing for a code, a curve of fewer than two levels, a capacitor that the extraction does not hold, a weight missing from the file, a model that ends with an error and a model run that does not print all four figures once each fail the run. tests/sndr.test holds the transfer plan, the least squares on an integrator pair of known gains, poles and offsets, levels planned 0.019 and 0.021 V from zero, inputs that spread 0.0199 and 0.0201 V, a plan of one equation, starts 80 mV off their plan, levels that cross their plans' order, an equation without its plan, the capacitors of a synthetic stage worked by hand with Cs1 apart and merged and at the cap-high corner, the kit nokit, a missing net, the model's file with four weights and with a NaN, the parsing of three, repeated, unknown and garbled figures, a stand-in model that prints three figures, a file without a weight that the model refuses, and one model run.

#### Short and full form

`tclsh bench/stage1/sndr.tcl full` takes x1 to ±0.1, ±0.2 and ±0.3 V with a hold and a move at each, 36 transfer periods that take x2 to ten levels from -0.58 to +0.62 V, and runs at trtol 7 with a largest time step of 0.5 ns. At tt, 27 C, 1.8 V (`tclsh bench/point.tcl` with each form, beside other runs):

| build | form | run | sndr_db | sndr_d4_db | sndr_thermal_db | sndr_corrected_db | msb_error |
|---|---|---|---|---|---|---|---|
| commit 1548458, Cs1 apart | short | 74 s | 85.42 dB | 81.35 dB | 68.92 dB | 94.16 dB | 1.398e-4 |
| commit 1548458, Cs1 apart | full | 353 s | 85.24 dB | 80.54 dB | 68.86 dB | 96.40 dB | 1.465e-4 |
| commit a98fa3a, merged | short | 80 s | 83.20 dB | 76.39 dB | 69.48 dB | 92.85 dB | 1.615e-4 |
| commit a98fa3a, merged | full | 457 s | 82.78 dB | 77.21 dB | 69.97 dB | 94.84 dB | 1.538e-4 |

Before the merge the short form's sndr_db is 0.18 dB from the full form's. On the merged build it is 0.42 dB from it, more than the 0.2 dB we set out to hold. Taking the full form's weights with the short form's curves gives 82.83 dB, and the short form's weights with the full form's curves 82.47 dB (model runs on the two files), so the curves and the weights each move the figure by a few tenths of a dB where the MSB error sets it. The full form adds the curves over the whole swing of both integrators and both signs of x2, where the short form holds x1's curve beyond ±0.15 V and x2's below 0.15 V at their end values, and the finer time step, which moves the weights by up to 1e-4 LSB. sndr_corrected, which reads the output through the measured levels and so leaves the integrators' curves as the largest error, moves by 2.0 to 2.2 dB between the forms, and sndr_d4 by 0.8 dB.

A short run took 65.8 s at tt on the build of commit 7ed5759: about 4.5 s of power-up, 3 s of the model and the rest the transient.

### Results

`signoff run signoff/stage1.toml --only spec -j 3` runs the sndr bench at the twelve points of the first stage's rows. On the floorplans of the integrators and the stage (build of commit c39a02c) sndr_db was 75.59 to 86.58 dB and missed 85 dB at ten of the twelve points, with msb_error up to 3.72e-4 at ff, 125 C, 1.62 V. With switch_series halved (build of commit 2f070a0, see Series switch charge) the same run gives the table below, with the figures of commit c39a02c beside it.

| point | msb_error | sndr_db | sndr_d4_db | sndr_thermal_db | sndr_corrected_db | msb_error, c39a02c | sndr_db, c39a02c | sndr_corrected_db, c39a02c |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | 3.87e-5 | 87.25 dB | 80.27 dB | 70.90 dB | 91.14 dB | 5.13e-5 | 83.96 dB | 95.04 dB |
| tt, -40 C, 1.98 V | -4.43e-5 | 77.53 dB | 80.00 dB | 70.13 dB | 78.56 dB | 8.68e-5 | 78.32 dB | 80.34 dB |
| tt, 125 C, 1.62 V | 3.52e-5 | 87.98 dB | 82.69 dB | 68.74 dB | 94.47 dB | 1.03e-4 | 83.55 dB | 92.55 dB |
| tt, 125 C, 1.98 V | 1.50e-4 | 80.37 dB | 81.61 dB | 68.58 dB | 83.25 dB | 2.51e-5 | 86.58 dB | 95.14 dB |
| ss, -40 C, 1.62 V | 4.37e-5 | 80.07 dB | 88.12 dB | 71.10 dB | 80.33 dB | 1.19e-4 | 81.44 dB | 95.69 dB |
| ss, -40 C, 1.98 V | -7.05e-5 | 80.16 dB | 81.01 dB | 71.20 dB | 81.17 dB | 3.31e-5 | 83.87 dB | 90.28 dB |
| ss, 125 C, 1.62 V | -5.97e-5 | 88.89 dB | 91.04 dB | 69.27 dB | 93.03 dB | 2.53e-4 | 79.02 dB | 91.82 dB |
| ss, 125 C, 1.98 V | -7.47e-5 | 85.01 dB | 87.10 dB | 69.35 dB | 85.91 dB | -8.12e-5 | 86.02 dB | 90.72 dB |
| ff, -40 C, 1.62 V | -9.57e-5 | 83.59 dB | 82.63 dB | 70.43 dB | 86.36 dB | 1.45e-4 | 81.39 dB | 87.76 dB |
| ff, -40 C, 1.98 V | 4.30e-5 | 87.39 dB | 85.68 dB | 70.46 dB | 94.95 dB | 2.18e-4 | 78.05 dB | 84.18 dB |
| ff, 125 C, 1.62 V | 8.36e-5 | 75.77 dB | 73.69 dB | 67.50 dB | 78.83 dB | 3.72e-4 | 75.59 dB | 93.40 dB |
| ff, 125 C, 1.98 V | 2.59e-5 | 89.95 dB | 85.30 dB | 68.23 dB | 94.79 dB | 1.80e-4 | 82.03 dB | 93.90 dB |

The MSB is now within 1e-4 of the rest at eleven points and 1.50e-4 heavy at tt, 125 C, 1.98 V, and sndr_db holds at six points, against two before. It still misses at six, 75.77 dB at worst, and at those six sndr_corrected is only 78.56 to 86.36 dB, so the integrators' curves limit there and not the DAC. x1's gain and pole differ by up to 1.4e-3 between -0.15 and +0.15 V at those points (ss, -40 C, 1.98 V: poles 0.998190 and 0.999554). The x1 curve of the short form is not resolved at that level. At ff, 125 C, 1.62 V (`tclsh bench/point.tcl` with bench/stage1/sndr.tcl on copies of the extraction), the stage of commit c39a02c gave sndr_db 75.08 dB with x1's gains 0.998559 and 0.998487 at -0.15 and +0.15 V. The same extraction with the series PMOS fingers edited to 4.8 um gave 85.31 dB and gains 0.998621 and 0.998411, with the dummies edited too 83.47 dB, the stage of commit 2f070a0 77.44 dB with gains 0.998828 and 0.997909, and that stage with the 16 couplings of the old switch put back 81.66 dB. These netlists differ by only a few fF of junction and coupling capacitance around one switch, so we read the spread of 2e-4 to 9e-4 between the two gains, and of 77 to 85 dB, as the bench's resolution rather than as an effect of the layout, which we have not shown. Moving four C lines of an ota2 bias node to VSS in the stage of commit 2f070a0 moved sndr_db by only 0.14 dB there.

dac_ratio is unchanged by the switch (error_pct 0.0474%, msb_error_pct 0.00587%), and settle_x1 and settle_x2 hold at all twelve points, at most 16.06 and 16.74 ns at ss, -40 C, 1.62 V. In that run sndr_mc gave 66.36 to 90.17 dB, 74.90 dB in the median and 1 of 40 samples at 85 dB or more.

Before the floorplans, the build of commit a98fa3a, with the input and DAC capacitors merged, gave the table below in the same run.

| point | msb_error | worst_error_pct | sndr_db | sndr_d4_db | sndr_thermal_db | sndr_corrected_db |
|---|---|---|---|---|---|---|
| tt, -40 C, 1.62 V | 1.36e-4 | 0.0136% | 83.95 dB | 78.43 dB | 70.84 dB | 92.47 dB |
| tt, -40 C, 1.98 V | 8.87e-5 | -0.0176% | 85.96 dB | 79.13 dB | 70.89 dB | 96.55 dB |
| tt, 125 C, 1.62 V | 2.60e-4 | 0.0260% | 79.66 dB | 73.72 dB | 68.49 dB | 94.69 dB |
| tt, 125 C, 1.98 V | 1.62e-4 | 0.0163% | 82.76 dB | 77.13 dB | 68.60 dB | 93.98 dB |
| ss, -40 C, 1.62 V | 7.71e-5 | 0.0410% | 87.75 dB | 81.56 dB | 71.76 dB | 96.33 dB |
| ss, -40 C, 1.98 V | 6.83e-5 | 0.0081% | 88.47 dB | 83.64 dB | 71.57 dB | 93.34 dB |
| ss, 125 C, 1.62 V | 1.33e-4 | -0.0135% | 83.84 dB | 78.03 dB | 69.19 dB | 97.79 dB |
| ss, 125 C, 1.98 V | 8.62e-5 | -0.0113% | 87.21 dB | 80.34 dB | 69.23 dB | 94.97 dB |
| ff, -40 C, 1.62 V | 2.79e-4 | 0.0279% | 78.88 dB | 72.73 dB | 70.11 dB | 98.47 dB |
| ff, -40 C, 1.98 V | 1.76e-4 | 0.0176% | 81.72 dB | 75.50 dB | 70.36 dB | 96.06 dB |
| ff, 125 C, 1.62 V | 4.04e-4 | 0.0404% | 75.96 dB | 69.98 dB | 67.46 dB | 96.54 dB |
| ff, 125 C, 1.98 V | 2.66e-4 | 0.0266% | 78.57 dB | 72.51 dB | 67.59 dB | 93.65 dB |

The sndr row misses 85 dB at eight of the twelve points, by the most at ff, 125 C, 1.62 V with 75.96 dB, and stays in signoff/pending. Its figure follows msb_error: the points where the MSB is 1.33e-4 or more heavy against the rest miss and those at 8.9e-5 or less hold, as the model's sensitivity table puts it (1e-4 on the MSB alone gives about 86 dB). The error is largest at ff and at 125 C with 1.62 V. The static weights of the extraction do not depend on the corner, so what moves is the dynamic part that the Against the ratio bench section describes. sndr_corrected, which reads the output through the measured levels as a foreground calibration would, is 92.5 to 98.5 dB. sndr_thermal is 67.5 to 71.8 dB, about the noise limit that the plan expects, and sndr_d4 is 70.0 to 83.6 dB.

Before the merge (build of commit 1548458, the bench of commit 761d4ab, in the same kind of run) sndr_db was 78.71 to 87.82 dB and missed at six points, at worst 78.71 dB at ff, 125 C, 1.62 V with msb_error 3.03e-4, and sndr_thermal was 66.8 to 70.5 dB.

### Monte Carlo

sndr_mc runs the same bench in 40 samples at tt with the kit's mismatch on, each with signoff's fixed seed. In the run of the table above all 40 ran and gave sndr_db from 64.34 to 88.95 dB, 76.47 dB in the median, and 2 of 40 at 85 dB or more. The model's own Monte Carlo of the MiM mismatch (the model notes) gives 67.7, 77.0 and 85.6 dB. The MSB's error against the rest is 3.0e-4 in the median and 1.25e-3 at most, and sndr_corrected is 88.86 to 98.74 dB. The row stays in signoff/pending, expected short by analysis. The three recorded attempts on the row, with the later builds' runs, are in Monte Carlo of the SNDR.

The first samples of an earlier run drew each merged group's mismatch as one finger's (see the Transfer test on mult), read offsets of several millivolts at the first OTA's input, moved x2 off its planned levels and gave fixed units down to 0.56 LSB. The bench now groups the transfer equations by their planned level, and the model holds the fixed unit, which carries the offset, to 0 to 2 and not to 5% of 1.

A run of the bench took 65 to 104 s in those samples, 81 s in the mean, and 108 to 118 s at the points at tt, all beside other runs on a machine loaded to about 1.5 times its cores. signoff also runs the bench once at each of the three corners as their own (tt at 27 C and 1.8 V, ss at 125 C and 1.62 V, ff at -40 C and 1.98 V) for the three stretch rows, which name no points, so a spec run holds 55 runs of the bench: about 74 minutes of one core there and about 55 at the 60 s that a quiet core gives. On CI's two cores the spec rows take about 28 to 37 minutes more than without the sndr bench. At tt, 27 C, 1.8 V that run gave sndr_db 83.20, sndr_d4_db 76.39, sndr_thermal_db 69.48 and sndr_corrected_db 92.85 dB, as the one-off run of the bench at that point did.

### Against the ratio bench

At tt, 27 C, 1.8 V on the build of commit a98fa3a, with the input and DAC capacitors merged, the DAC step bench (`tclsh bench/point.tcl` with bench/stage1/dac_step.tcl) and dac_ratio (`tclsh bench/ratio/dac_ratio.tcl netlist/dac5.spice build/extracted/dac5.spice`) give the weights below. dac_ratio's column is each bit's MiM and wiring on both sides less its coupling to the other side's top plate, scaled to 31 LSB as the step bench scales its own, and the errors are the carry errors of the step bench taken on those weights.

| bit | steps | dac_ratio | difference | carry error, steps | carry error, dac_ratio |
|---|---|---|---|---|---|
| B0 | 0.999867 | 1.000320 | -0.0452% | | |
| B1 | 1.999835 | 2.000208 | -0.0187% | 5.05e-5 | -2.15e-4 |
| B2 | 3.999388 | 3.999820 | -0.0108% | -4.53e-5 | -2.57e-4 |
| B3 | 7.999608 | 7.999703 | -0.0012% | 8.14e-5 | -1.21e-4 |
| B4 | 16.001301 | 15.999949 | 0.0085% | 1.71e-4 | -2.64e-5 |
| fixed unit | 0.999340 | 0.999377 | -0.0037% | | |

Every weight agrees within 0.05%, the largest difference being 0.045% on B0, and the fixed unit, which also carries the offset of every step, within 0.004%. The carry errors, which the sndr row depends on, do not agree: the steps give the MSB 1.71e-4 heavy against the rest and dac_ratio 2.6e-5 light. The same held before the merge (MSB 1.42e-4 against 3.8e-5 at the same point on the build of commit 1548458). We ran the steps, one-off, on the build of commit 7ed5759, before the merge, with parts of the extraction's C lines taken out (`tclsh bench/point.tcl` on edited copies of the extraction):

| C lines kept | msb_error |
|---|---|
| all | 1.474e-4 |
| none | -9.8e-6 |
| only those between the DAC's bottom plates and top plates | 4.43e-5 |
| only those among the DAC's bottom plates, fixed units and top plates | 2.23e-4 |
| all but those among the DAC's bottom plates and fixed units | 1.08e-4 |
| only the one between the two top plates | -1.3e-5 |

With the bottom-to-top couplings alone the steps give what dac_ratio gives, so both read the same static weights. We first read the rest as charge that the couplings between the bottom plates move at the fall of P2D, because x1 moved most between 49.4 and 49.9 ns in a probe with the edges of the bench. The next section shows that it enters at the fall of P2 instead, through the series switch, and that the OTA's response to it overlapped the fall of P2D in that probe. The dac_ratio row does not see it.

### Series switch charge

The MSB's excess weight comes from switch_series, the P2 switch between each top plate and its summing node. When P2 falls, the channel charge of its PMOS leaves through both terminals. The share that reaches the summing node stays on Ci1, and that share depends on the code, because the top plate's side of the switch reaches the references through the bits' bottom plates. During the edge the top plates jump by about 86 mV, the bottom plates follow them through their MiMs, and their phase and code switches pull them back. A plate on REFN is held by the switches' NMOS, jumps by about 15 mV and returns within 0.05 ns, while a plate on REFP is held by their PMOS and takes about 0.5 ns (ff, 125 C, 1.62 V, the run with the early P2 below). The differential top plate voltage during the edge therefore depends on which units sit on REFP on each side. On REFP the MSB's plates jumped by 36.0 mV and those of B3 by 32.7 mV, so the MSB group does not take exactly the share of its 16 units. The phase plan gives the series switch no help here: the bottom plates are still driven when P2 falls, which makes the charge independent of the input but not of the code.

We measured the steps on copies of the extracted stage (build of commit c39a02c, `signoff extract signoff/stage1.toml stage1`), each run in ngspice on the deck that `tclsh bench/point.tcl ... bench/stage1/dac_step.tcl` writes, with the bench's derivation. These one-off runs used trtol 7, because the bench's trtol 100 scatters msb_error by several 1e-5 (see Resolution and time step).

| copy of the extraction | tt, 27 C, 1.8 V | ff, 125 C, 1.62 V |
|---|---|---|
| as extracted | 1.020e-4 | 2.80e-4 |
| series switches ideal (100 Ω on, no charge) | -2.86e-5 | -2.14e-5 |
| top-plate switches ideal | | 2.81e-4 |
| phase and code switches of the DAC ideal | | -4.89e-5 |
| couplings among the bottom plates moved to VSS | | 3.21e-4 |
| series switch PMOS at 3/4 of its width | | 1.60e-4 |
| series switch PMOS at 1/2 of its width | -5.4e-6 | 5.37e-5 |

With ideal series switches the MSB is as light as dac_ratio makes it (-2.6e-5). Ideal top-plate switches change nothing, and taking the couplings between the bottom plates out raises the error by 4e-5, so those couplings do not carry it. Ideal DAC switches also remove it: the series switch's charge makes the error only through the bottom plates' uneven hold on the two references. The error above the static weight falls with about the square of the PMOS width (3.06e-4, 1.86e-4 and 0.80e-4 at full, 3/4 and 1/2 width), as if both the charge and the share of it that depends on the code grew with the width. The charge shows in the summing nodes' common mode in φ2, 1.040 V at full width, 1.075 V at half width and 1.113 V with ideal switches (ff, 125 C, 1.62 V).

The code switches are not the cause. Each bit's phase and code switches carry 6 um of NMOS and 4.5 um of PMOS a unit, exactly binary, and they switch only while the phase switch is open or while P2D holds the plate. In a run with P2 falling at 47.0 ns, 2.5 ns before P2D (ff, 125 C, 1.62 V, trtol 7, the same deck otherwise), msb_error was 2.82e-4, the steps of codes 15 and 16 moved x1 396 uV apart between 46.9 and 49.4 ns, and only 11 uV between 49.4 ns and the reading in the next period, which spans the fall of P2D, the floating bottom plates and the rise of P1.

Hand check. In that run the summing nodes' differential voltage stepped by -0.208 mV for code 15 and by -0.599 mV for code 16 within 0.1 ns of the fall of P2, 0.391 mV apart. A side's summing node then holds its wiring (236 fF), the input pair's gate (0.148 pF) and Ci1 (0.897 pF) in series with the load of x1 (about 1.0 pF, see First stage, Hand checks), about 0.86 pF in all, so the code moves 0.86 pF x 0.391 mV / 2 = 0.168 fC a side. The weights give msb_error 2.80e-4 against the static -2.6e-5, 3.06e-4 of the MSB's 1 V step of x1, which is 306 uV or 0.897 pF x 306 uV / 2 = 0.137 fC a side. The two agree within a factor of 1.23. The PMOS channel of the old switch holds about 170 fC (76.8 x 0.35 um² of gate at 8.4 fF/um² with about 0.76 V of overdrive, for a threshold near 0.3 V), so the code moves under 0.1% of it.

We halved the series switch's PMOS (fingers of 4.8 um instead of 9.6 um, 38.4 um in all, commit 2f070a0). The NMOS stays at 4.8 um. `make switch-ron` reads the halved switch at 295 Ω at 1.10 V, 0.296 ns at the sizing point against its 0.3 ns budget, and 0.193 ns at ff with res and cap low, 125 C, 1.98 V, so the φ2 path adds at most 0.296 + 0.160 = 0.456 ns, under the plan's 0.6 ns. Conducting, it adds 0.169 pF to its node instead of 0.323 pF. The summing node to top plate coupling falls from 14.31 to 10.08 fF a side. The DAC step bench (`tclsh bench/point.tcl` with bench/stage1/dac_step.tcl on `signoff extract`, its own options) gives:

| build | tt, 27 C, 1.8 V | ff, 125 C, 1.62 V |
|---|---|---|
| commit c39a02c, before | 1.3408e-4 | 2.8657e-4 |
| commit 2f070a0, PMOS halved | 3.8722e-5 | 3.1282e-5 |

The sndr bench's input capacitance for the noise terms (0.493 pF of switch and gate capacitance, from the settle bench's hand check) still holds the full switch, 0.154 pF more than the halved one, so its sndr_thermal figure is a little pessimistic.

### Hand checks

- Unit charge. At tt, 27 C, 1.8 V on the merged build the step bench gives one LSB as 0.999875 of a sixteenth of the input capacitor, which the sndr bench reads from the extraction as 448.31 fF (the MSB group with its wiring to the top plate). One unit therefore holds 28.016 fF, and a unit step from REFN to REFP, 1.0 V, moves 28.016 fC on a side. The extracted unit, 26.645 fF of MiM and the mean wiring of the DAC's 31 units less their coupling across, is 28.003 fF, 28.003 fC at 1.0 V, 0.045% less.
- Levels. The same run gives every level within 2.1e-4 of the reference of its nominal value, so x1 moves by 0.11 mV or less over a step, as the cancellation intends.

### Planted fault

tests/faults/msb_unit_open_sndr.patch opens the first B4_P unit in the layout generator as msb_unit_open_lvs does and leaves that unit on a plate of its own in dac5's netlist, so that lvs still matches, as ota_tail_halved keeps lvs with its netlist. Without the netlist change lvs fails, and the extraction that signoff then writes carries no schematic net names (xint1_topp becomes net_731_67_64_335), so the stage benches cannot find their nodes. On a copy with the patch, lvs matches and the sndr bench at tt, 27 C, 1.8 V (`tclsh bench/point.tcl` on the copy's `signoff extract`, build of commit a98fa3a with the patch) gives msb_error -3.16e-2, the differential MSB being 15.5 units of 16, a gain of 0.970 of a1, because the opened unit no longer samples the input either, and sndr_db 36.13 dB. Because the sndr row already misses without the fault, and signoff refuses a fault whose row fails, the fault's entry against spec:sndr waits in signoff/pending, as ota_tail_halved's against settle_x1 does. msb_unit_open_lvs's patch is redrawn on the MiM array as it is drawn now, where the old one no longer applied.

## Monte Carlo of the SNDR

sndr_mc holds the sndr row in 40 samples at tt, 27 C, 1.8 V with the kit's mismatch on, each with signoff's fixed seed, and every sample must read 85 dB or more. The kit draws every MiM with a relative sigma of 0.47%/sqrt(area), where the area is (w + 0.15 um)(l + 0.15 um), so the 3.5 um unit counts as 13.32 um² and carries 0.129%. A weight is the mean of its two sides, because both switch together, and the DAC step bench scales the five bits to 31 LSB, which takes the error common to all bits out. The transistors' mismatch moves the stage's offset, which lands in the fixed unit, and the integrators' curves, which sndr_corrected_db shows. The MSB's carry error sets sndr_db, as the model notes' sensitivity table puts it, and the curves move it by about half a dB in the worst samples (see Hand checks).

### Table of the samples

`python3 -m model.samples FOLDER` reads the command.log of tt_sample_1 to tt_sample_40 in a run's spec/sndr folder and writes four tables:

- worst, median and best of sndr_db and sndr_corrected_db,
- the five samples of lowest sndr_db, with msb_error and the errors of the MSB and the next bit against 16 and 8 LSB,
- the mean and standard deviation over the samples of each bit's error,
- every sample's sndr_db and sndr_corrected_db.

`--count N` sets the number of samples that the run must hold, and `--points` adds msb_error, sndr_db and sndr_corrected_db at the twelve points of the sndr row. A missing folder or log, a sample past the count, a line that is neither a comment nor `name = number`, a figure that is not a finite number or is printed twice, and a log without one of the figures end it with status 1 and no table. tests/model/test_samples.py holds five samples in rising and in falling order, which must give the same worst and median and the same worst sample's errors, four unequal samples for the median of an even count, a tie, a spread worked by hand, twelve points, and the refusals (cases in tests/cases/samples_*). The tables read only what the bench printed, so sndr_corrected_db, which signoff judges only at its three corners, is checked in every sample and at every point.

### Attempt 1: the design as built

The design as built is branch integ at commit c39a02c, with the integrators' floorplans and the 3.5 um unit. Its run of `signoff run signoff/stage1.toml -j 3` stopped during the sndr bench, with samples 1 to 18 and the twelve points finished and samples 19 to 21 cut short (empty command.log). We ran samples 19 to 40 with the same bench on the run's extraction, in signoff's model lines for each sample (MC_MM_SWITCH=1, seed N), which `tclsh bench/point.tcl --sample N FOLDER tt nom 27 1.8 EXTRACTED tclsh bench/stage1/sndr.tcl` now writes. That command gives sample 5 of the run, and the same lines gave samples 1 and 15, figure for figure. `python3 -m model.samples FOLDER --points` on the 40 samples gives:

| figure | worst | median | best | samples at 85 dB or more |
|---|---|---|---|---|
| sndr_db | 67.97 dB | 75.06 dB | 83.34 dB | 0 of 40 |
| sndr_corrected_db | 75.82 dB | 86.94 dB | 97.90 dB | 30 of 40 |

| sample | sndr_db | sndr_corrected_db | msb_error | MSB weight error | next bit weight error |
|---|---|---|---|---|---|
| 28 | 67.97 dB | 78.06 dB | 6.97e-4 | +3.76e-4 | -3.90e-4 |
| 34 | 69.31 dB | 87.19 dB | 5.14e-4 | +2.66e-4 | -7.26e-4 |
| 38 | 70.12 dB | 79.21 dB | 6.61e-4 | +3.28e-4 | -2.78e-4 |
| 12 | 70.20 dB | 85.13 dB | 3.06e-4 | +2.19e-4 | -8.08e-4 |
| 2 | 70.37 dB | 86.25 dB | 5.28e-4 | +2.51e-4 | -2.69e-4 |

The spec run of the build of branch ota (the OTAs' floorplans, before the integrators'), read before that folder was overwritten, gave 68.07 dB worst (sample 24, msb_error 7.14e-4), 76.80 dB median and 84.61 dB best, none at 85 dB, and sndr_corrected_db from 86.50 to 98.21 dB. The build before the floorplans gave 64.34, 76.47 and 88.95 dB. Every one of the 40 samples and the twelve points prints sndr_corrected_db. At the twelve points of the run on branch integ it reads 80.34 to 95.69 dB, against 88.41 to 98.06 dB on the build of branch ota, and at tt, 27 C, 1.8 V (`tclsh bench/point.tcl` on the same extraction) it reads 79.73 dB with sndr_db 76.70 dB. Its weights alone with ideal integrators give sndr_db 80.01 dB and sndr_corrected_db 98.00 dB, so on this build the integrators' curves, and not the DAC, limit the corrected figure. That belongs to the sndr row.

### Hand checks

- Worst sample. Sample 28's sndr.json with the integrators' curves removed gives 68.63 dB in the model (`python3 -m model.sndr FILE`), against 67.97 dB from the bench, so its weights set the figure. Its msb_error of 6.97e-4, scaled from the 66.4 dB that the sensitivity table gives 1e-3 on the MSB alone, predicts 69.5 dB, and the other bits take the rest. On the build of branch ota sample 24 gave 68.07 dB and 68.17 dB without the curves.
- Spread of the weights. The kit's sigma of a group of n units on each side, averaged over the sides, is 0.47% / sqrt(2 n x 13.32 um²). The extracted unit holds 26.645 fF of MiM in 28.003 fF (see the hand checks of DAC steps and SNDR), so the mismatch moves 0.9515 of it, and the scaling to 31 LSB takes each bit's share of the sum out (`python3 -m model.analysis spread --unit-side 3.5 --share 0.9515`). Against the standard deviation over the 40 samples of each run:

| bit | kit, group alone | kit, scaled to 31 LSB | build of branch ota | branch integ | both runs |
|---|---|---|---|---|---|
| B0 | 8.66e-4 | 8.52e-4 | 6.63e-4 (-22%) | 9.67e-4 (+13%) | 8.29e-4 (-3%) |
| B1 | 6.13e-4 | 5.93e-4 | 6.10e-4 (+3%) | 6.62e-4 (+12%) | 6.36e-4 (+7%) |
| B2 | 4.33e-4 | 4.04e-4 | 4.18e-4 (+3%) | 3.20e-4 (-21%) | 3.72e-4 (-8%) |
| B3 | 3.06e-4 | 2.64e-4 | 2.65e-4 (0%) | 2.73e-4 (+4%) | 2.69e-4 (+2%) |
| B4 | 2.17e-4 | 1.51e-4 | 1.49e-4 (-1%) | 1.43e-4 (-5%) | 1.46e-4 (-3%) |

Pooled over both runs, whose draws differ sample by sample, every bit is within 8% of the scaled figure. Each run alone has one bit just past 20% (B0 in one, B2 in the other), which 40 samples allow, because a standard deviation from 40 draws is itself uncertain by about 11%. The MSB spreads 0.70 times as far as its group alone because of the scaling, so the group's figure alone would read 33% high.

### Attempt 2: the largest unit that settling and supply allow

A larger unit lowers the mismatch as 1/sqrt(area), but it loads both OTAs. We take a hand model of the two settling paths at the worst settling point (ss with res and cap high, -40 C, 1.62 V), in which the units of Ci1, the DAC, Cs2, Ci2 and the CMFB capacitors (2 a side) scale with the unit's capacitance at cap high, 2.23 fF/um² x (side + 0.245 um)², and the wiring, switches, gates, drains and the summer's load stay as they are. β = Ci / (Ci + Cin + Cp), the effective load is CL + Ci (1 - β) and τ = load / (β gm). The settling time is the settle bench's figure scaled by τ, because slewing scales with C/I as the linear tail does with C/gm. An OTA whose settling would pass 20 ns gets more current, gm following the current to the power 0.96 (gm1 rose 9.4% for 9.8% in the transconductance step), and the added current counts against the supply row at its worst point. `python3 -m model.settling --build ota` takes the sndr bench's capacitors, the nets bench's x2 nets and the settle and supply figures of the spec run on the build of branch ota (x1 16.93 ns, x2 18.85 ns, 1.3013 mA at ff, 125 C, 1.98 V), and `--build integ` those of the run of attempt 1. tests/model/test_settling.py holds the drawn unit worked by hand, a case just past and inside the supply row, and the refusals.

This is a scaling model, which carries the settle bench's figure to other units. The calibrated model of the stage as built, with slewing, the switches and the OTAs' operating points, is in Hand model of settling, and reads the settling times within 3% of the bench, while this one reads the tail time constant 21% under it (see below).

| figure at ss, -40 C, 1.62 V | 3.5 um, build of branch ota | 5.8 um, same current | 5.8 um, current raised |
|---|---|---|---|
| unit at cap high | 31.28 fF | 81.46 fF | 81.46 fF |
| β1 | 0.348 | 0.426 | 0.426 |
| effective load of x1 | 1.386 pF | 2.325 pF | 2.325 pF |
| τ1 by hand | 1.577 ns | 2.157 ns | 1.863 ns |
| gm1 | 2.528 mS | 2.528 mS | 2.927 mS (x1.165 current) |
| settle_x1 | 16.93 ns (bench) | 23.15 ns | 20.00 ns |
| β2, effective load of x2 | 0.314, 0.578 pF | 0.406, 0.893 pF | 0.406, 0.893 pF |
| gm2 | 1.081 mS | 1.081 mS | 1.220 mS (x1.135 current) |
| settle_x2 | 18.85 ns (bench) | 22.58 ns | 20.00 ns |
| supply at ff, 125 C, 1.98 V | 1.301 mA (bench) | 1.301 mA | 1.500 mA |

At its own current the stage takes a unit of up to 4.68 um before x2 reaches 20 ns (4.88 um for x1). Spending the 0.2 mA that the supply row leaves on both OTAs takes it to 5.8 um (35.39 um² for the mismatch), with both settle rows at exactly 20 ns and the supply row at exactly 1.5 mA, so the attempt has no margin at all. On the build of attempt 1, whose floorplans took wiring off the summing nodes and x2, the same model allows 5.97 um (37.43 um², `python3 -m model.settling --build integ`). If the current is judged at the highest-current crossing (1.450 mA in `make crossings`, see Current), only 5.1 um (ota build) or 5.3 um (integ build) remain. The MiM area of every array grows by (5.8/3.5)², 2.7 times.

`python3 -m model.analysis montecarlo --unit-side 5.799` (40 seeds) gives:

| unit | worst | median | best | runs at 85 dB or more |
|---|---|---|---|---|
| 3.5 um (13.32 um²), the design | 66.0 dB | 76.4 dB | 85.2 dB | 1 of 40 |
| 5.1 um (27.59 um²) | 69.3 dB | 79.8 dB | 87.5 dB | 2 of 40 |
| 5.8 um (35.39 um²) | 70.6 dB | 80.7 dB | 88.6 dB | 7 of 40 |
| 5.97 um (37.43 um²) | 70.9 dB | 81.0 dB | 88.7 dB | 6 of 40 |
| 5.8 um, with the weights of the tt run of branch integ (`--systematic FILE`) | 69.8 dB | 79.7 dB | 90.9 dB | 7 of 40 |

The largest unit gains 4.6 dB on the worst sample, about the 4.2 dB that 10 log of the area ratio predicts, and still falls 14 dB short of 85 dB. The supply row would hold at exactly 1.5 mA and both settle rows at exactly 20 ns at ss, -40 C, 1.62 V, by a hand model that reads the tail time constant 21% under the settle bench (1.577 against 1.99 ns), so a layout of this unit would have to be drawn and run before it could be claimed.

### Attempt 3: the unit that 85 dB in every sample needs

`python3 -m model.analysis montecarlo --unit-area A` with the unit area as the only change, from 900 to 1750 um² in steps of 50 um²:

| unit area | worst of 40 | runs under 85 dB |
|---|---|---|
| 900, 950, 1000, 1050 um² | 84.65, 84.53, 84.98, 84.84 dB | 1 |
| 1100 um² | 85.51 dB | 0 |
| 1150 to 1750 um² | 85.29 to 87.68 dB | 0 |

From 1100 um² on every area of the scan holds, so the row needs about 1100 um² per unit, a 33.0 um square, 83 times the design's unit. The plan's estimate was 860 um². A bisection between 13 and 3000 um² stopped at 998 um² with 85.12 dB, but 957 to 988 um² read 84.2 to 85.0 dB, because the worst figure is not monotonic in the area at this level (see Figure of one FFT below). With that unit `python3 -m model.settling 33.02` gives, at ss, -40 C, 1.62 V:

| figure | 3.5 um | 33.0 um |
|---|---|---|
| unit at cap high | 31.28 fF | 2.468 pF |
| Ci1 and the DAC, a side | 1.04 pF each | 79.0 pF each |
| β1 | 0.348 | 0.497 |
| effective load of x1 | 1.39 pF | 45.3 pF |
| settle_x1 at the same gm1 | 16.93 ns | 387 ns |
| gm1 for 20 ns | 2.53 mS | 48.9 mS (21.9 times the current) |
| gm2 for 20 ns | 1.08 mS | 17.0 mS (17.6 times the current) |
| supply at ff, 125 C, 1.98 V | 1.30 mA | 26.3 mA |

β1 approaches its limit of one half, the load grows with the unit, and the current grows with it, 17.5 times the 1.5 mA row. The hand model holds the input pair's gate and the switches fixed, so the true figure is higher. Even this unit does not reach 85 dB on the layout as built: with the weights of the tt run of branch integ added (`--systematic FILE`) the 1100 um² unit gives 77.3 dB worst and 80.4 dB median, because the dynamic MSB error of the sndr row (2.39e-4 at tt on that build, see Against the ratio bench) stays in every sample.

### Outcome

All three attempts fall short. sndr_mc stays in signoff/pending with the figure of the design as built (67.97 dB, sample 28 of branch integ; the best measured is 68.07 dB on the build of branch ota) and a reason that names the three records of this section. The row cannot be met by the unit alone at any area that the current row allows, and on this layout not even at 1100 um², while the sndr row's dynamic MSB error stands.

### Figure of one FFT

One FFT of this loop is sensitive to changes in the weights far below what any bench resolves. `python3 -m model.analysis perturb --measured FILE --scale 1e-7` moves every weight of a measurement by a relative draw of 1e-7 (8 seeds) and reruns the model:

| measurement | sndr_db | lowest | mean | highest |
|---|---|---|---|---|
| tt, 27 C, 1.8 V, branch integ | 76.70 dB | 75.65 dB | 76.49 dB | 77.30 dB |
| sample 28, branch integ | 67.97 dB | 67.59 dB | 68.20 dB | 68.80 dB |
| sample 15, short form, build of branch ota | 84.61 dB | 83.30 dB | 84.21 dB | 84.98 dB |
| sample 15, full form, build of branch ota | 84.20 dB | 83.23 dB | 84.04 dB | 84.71 dB |

A change of 1e-7 in the weights, 10 to 300 times less than the two forms of the bench disagree by, moves the figure over 1.2 to 1.7 dB, because the quantizers decide differently in a few samples and the noise pattern of the whole record changes. A figure near 85 dB can therefore pass or miss on such a change, and the same holds for the worst sample of sndr_mc.

### Run time and the short form

In the run on branch integ (`-j 3`, on a machine loaded to about its cores) the sndr bench took 55 to 89 s a run, 73.6 s in the mean over 30 runs and 71.9 s over 18 samples, from each folder's command.log.cmd to its command.log. Our own runs of samples 19 to 40 took 54 to 124 s, two at a time beside other runs, and the spec run of the build of branch ota (`-j 7`) took 71 to 159 s, 93.6 s in the mean. A whole spec run holds 55 runs of the bench, 40 samples, the twelve points and the three corners of the stretch rows, so at 72 s it takes 66 minutes of one core, or 33 of CI's 60 minutes on two cores. The rest of the specification does not fit in the other half: on branch integ the startup, ota_swing, ota_ac, settle and supply benches alone took 6944 s of one core, and in the 51 minutes that the run lasted it had not reached the OTA step, transfer or bias benches.

The full form (36 transfer periods at trtol 7 and a 0.5 ns step) does not run in most samples. In sample 1 of branch integ it ended with "the levels -1.0470, -0.6596, -0.7484, ... do not rise" after 7 minutes: the sample's offset (a fixed unit of 1.016 LSB and an x2 offset of -7.4 mV a period in its short run) drifts x1 by about half a millivolt a period, and x2, which integrates x1, leaves the planned levels by hundreds of millivolts over 36 periods. We compared the forms in sample 15 of the build of branch ota, whose fixed unit (1.006 LSB) and x2 offset (1.3 mV a period) are among the smallest (with signoff's model lines for sample 15, as `tclsh bench/point.tcl --sample 15` writes them, on that build's extraction, adding `full` to the bench's command for the full form):

| form | run | msb_error | sndr_db | perturbed by 1e-7, lowest to highest (mean) | ideal integrators |
|---|---|---|---|---|---|
| short | 98 s | 9.13e-5 | 84.61 dB | 83.30 to 84.98 dB (84.21 dB) | 84.32 dB |
| full | 452 s | 9.02e-5 | 84.20 dB | 83.23 to 84.71 dB (84.04 dB) | 84.01 dB |

The short form reads 0.41 dB above the full one, as the notes found at tt (0.42 dB), but the difference has no cause in the measurement. The forms' MSB errors differ by 1.1e-6, which would move the figure by 0.1 dB the other way. Swapping the weights and the curves between the two files gives 83.57 dB (full weights, short curves), under both forms, and 84.49 dB (short weights, full curves), between them. The spread under perturbation (see Figure of one FFT) covers both figures, and the means differ by 0.17 dB. A form with fewer transfer levels than the short one therefore cannot be held within 0.2 dB of the full one at one sample, because the full form is not reproducible to 0.2 dB itself. In the samples the weights set the figure and the integrators' curves move it by about half a dB (sample 28: 67.97 dB with them, 68.63 dB without, and 68.20 against 68.57 dB in the perturbed means), so the transfer part adds little to sndr_mc, while the sndr row needs it.

## Bench library

Every Tcl bench sources bench/common.tcl (namespace `bench`) and nothing from another block's bench folder. The library holds the refusal and the exit codes, the ngspice run and its records, the model lines of a point, the deck's includes, the fixed levels (VCM, VCMI, REFP, REFN and the 1 V full scale), the quantizer summer's capacitors on x1 and x2, the phase plan, the SPICE reader, the resistor temperature correction, the power-up seed and the settling procedures. The phase plan is one table of the rise and fall of P1, P1D, P2 and P2D in a period. The transfer bench makes pulse sources from it, and the stage benches make piecewise sources of periods whose phases may be held longer, with the table's delays and gaps kept around each held phase. The reader gives every subcircuit of a file with its ports, its instances with their parameters and its C and R lines, in the file's case or in lower case. The ratio benches read one subcircuit in lower case, and the layout reads the integrators' and the first stage's netlists through it (`nookcell::read_subckts`).

We ran every bench of signoff/stage1.toml that simulates at tt, 27 C, 1.8 V before and after the move, with `tclsh bench/point.tcl FOLDER tt nom 27 1.8 build/extracted/CELL.spice COMMAND` on the cells of `signoff extract`, and the ratio benches with the schematic and the extracted netlist as arguments. Both runs used the same extracted netlists and came before the summer load. After the move, the layouts rebuilt through the new reader gave extracted netlists of integrator1, integrator2 and stage1 identical to the byte.

| bench | figures | before | after |
|---|---|---|---|
| bias_startup | settled_us | 0.0444 | 0.0444 |
| ota_ac | gain_db, ugf_mhz, phase_margin_deg, gm_ms, supply_ma, cm_offset_mv | 63.608, 208.67, 58.47, 2.7283, 0.5515, -2.71 | 63.608, 208.67, 58.47, 2.7283, 0.5515, -2.71 |
| ota_swing | range_vpp, min_gain_db, min_gain_loop_db | 2.4896, 59.163, 59.163 | 2.4896, 59.163, 59.163 |
| startup | settled_us | 0.1243 | 0.1243 |
| ota_step | up_ns, down_ns, step_ns, tau_ns | 11.447, 11.491, 11.491, 1.329 | 11.447, 11.491, 11.491, 1.329 |
| ota2_ac | gain_db, ugf_mhz, phase_margin_deg, gm_ms, supply_ma, cm_offset_mv | 63.141, 101.83, 75.49, 1.0998, 0.2804, -0.48 | 63.141, 101.83, 75.49, 1.0998, 0.2804, -0.48 |
| ota2_swing | range_vpp, min_gain_db | 2.3890, 55.203 | 2.3890, 55.203 |
| ota2_step | up_ns, down_ns, step_ns, tau_ns | 12.405, 12.785, 12.785, 1.473 | 12.405, 12.785, 12.785, 1.473 |
| integrator1_transfer | gain_error_pct, pole_error_ppm, cm_mv | -0.3474, 2128.9, -18.86 | -0.3474, 2128.9, -18.86 |
| integrator2_transfer | gain_error_pct, pole_error_ppm, cm_mv | -0.3311, 1043.3, -14.63 | -0.3311, 1043.4, -14.63 |
| settle | x1_ns, x2_ns, x1_cs2_ns, x1_tau_ns, x1_cm_mv, x2_cm_mv | 18.954, 18.883, 7.442, 2.427, 14.54, 3.46 | 18.954, 18.883, 7.442, 2.427, 14.54, 3.46 |
| supply | idd_ma, refp_ua, refn_ua, vcm_ua, vcmi_ua | 0.8386, 34.050, -33.527, -0.784, 0.129 | 0.8386, 34.050, -33.527, -0.784, 0.129 |
| pair_ratio | error_pct | 0 | 0 |
| mirror_ratio | error_pct | 0 | 0 |
| mim_ratio | error_pct, wiring_spread_pct | 0.000551851, 0.0111313 | 0.000551851, 0.0111313 |
| dac_ratio | msb_error_pct, error_pct | 0.00397787, 0.0448896 | 0.00397787, 0.0448896 |

Every figure agrees exactly but integrator2's pole error, 1043.3 ppm before and 1043.4 ppm after. The decks of the two runs hold the same numbers, but the transfer bench wrote its input to six decimals (0.050000) and now writes six significant digits (0.05), as the stage benches do. ngspice reads those two spellings one unit in the last place apart (a one-off deck gave 2.7e-20 V between two sources of -0.600000 and -0.6 V). At reltol 1e-4 that moves the run's time steps, and the output levels moved by at most 1 uV and the gains by at most 1.7e-5 (0.997185 and 0.997202 at -0.095 V). In integrator1 an input of -1.1e-16 V, written as zero before, is now written as it is, and its figures agree exactly. The bias spread run (`tclsh bench/bias/spread.tcl build/extracted/cgm_bias.spice FOLDER 2`), whose model lines now come from the library, gave the same report before and after.

### Net capacitance

`tclsh bench/stage1/nets.tcl CELL [EXTRACTED]` reads a flat extraction (from SIGNOFF_NETLIST when it is not given) and prints two figures for each critical net of CELL and each side, in fF. NAME_ff is the sum of every C line on the net, to VSS or to another net, less the couplings to the nets on the other plates of the net's own MiMs (sky130_fd_pr__cap_mim_m3_1 with the net on one plate). NAME_cross_ff is the part of it between the net and its twin on the other side, so a coupling between the sides counts in both sides' figures. A comment line names each coupling left out. The net list of stage1, ota and ota2 is one table at the top of the bench:

| cell | nets (figures) |
|---|---|
| stage1 | X1P, X1N (x1p, x1n), SUMP, SUMN and TOPP, TOPN of XINT1 (sum1p, sum1n, top1p, top1n) and of XINT2 (sum2p, ...), FA, FB of each integrator's OTA (fa1, fb1, fa2, fb2), X2P, X2N (x2p, x2n) |
| ota, ota2 | INP, INN (inp, inn), FA, FB (fa, fb), OUTP, OUTN (outp, outn) |

In stage1 the OTAs' outputs are x1 and x2. A net that is not in the netlist (missing or renamed), a net with no C line, an unreadable line, an empty or missing file, another cell's netlist, an RC extraction and a MiM without two plates fail the run. tests/nets.test holds a synthetic OTA and a synthetic stage whose sums are worked by hand in the file, with a coupling to the net's own MiM plate left out, a coupling to another net's MiM plate kept and a coupling between the sides counted in both figures, and the refusals. signoff/stage1.toml holds the bench on stage1, ota and ota2 as nets_stage1, nets_ota and nets_ota2, without corners because the extraction does not depend on them. The budget rows of our own are on nets_stage1 (see Hand model of settling). nets_ota and nets_ota2 have no row, so `signoff run` leaves them out (its note reads "not run, as no row uses them") and `signoff sim` runs them.

The first build (this one, commit 045b6fc) gives the figures below from `signoff sim signoff/stage1.toml nets_stage1 --corner tt`, and likewise nets_ota2. nets_ota ran at tt, ss and ff with the same figures. `tclsh bench/stage1/nets.tcl stage1 build/extracted/stage1.spice` after `signoff extract signoff/stage1.toml stage1` prints the same. FA stands in the P column.

| net in stage1 | side P | side N | between the sides | left out, each side |
|---|---|---|---|---|
| x1 | 467.21 fF | 470.70 fF | 125.81 fF | 43.2 fF to the other side's SUMP or SUMN (Ci1), 6.6 fF to CMFB (cmfb_cc) |
| summing node of integrator1 | 209.44 fF | 208.53 fF | 42.21 fF | 43.2 fF to x1 (Ci1) |
| top plate of integrator1 | 187.19 fF | 186.70 fF | 72.85 fF | 65.3 fF to the bottom plates of dac5 and cs1 |
| folding nodes of ota | 153.57 fF | 158.21 fF | 25.54 fF | |
| x2 | 227.59 fF | 227.93 fF | 52.01 fF | 11.0 fF to SUMP or SUMN (Ci2), 6.2 and 6.6 fF to CMFB |
| summing node of integrator2 | 124.77 fF | 123.94 fF | 16.36 fF | 11.0 fF to x2 (Ci2) |
| top plate of integrator2 | 52.42 fF | 52.27 fF | 11.64 fF | 10.7 fF to the bottom plate of cs2 |
| folding nodes of ota2 | 69.66 fF | 72.56 fF | 14.59 fF | |

| net of the cell alone | ota, P | ota, N | ota, between | ota2, P | ota2, N | ota2, between |
|---|---|---|---|---|---|---|
| input (INP, INN) | 30.21 fF | 29.75 fF | 11.88 fF | 12.48 fF | 12.07 fF | 4.22 fF |
| folding node (FA, FB) | 153.57 fF | 158.22 fF | 25.54 fF | 69.66 fF | 72.56 fF | 14.59 fF |
| output (OUTP, OUTN) | 139.28 fF | 141.07 fF | 56.98 fF | 72.80 fF | 72.37 fF | 24.38 fF |

The inputs are the figures that the OTA redraw will be compared with. The folding nodes read the same in stage1 as in the OTA alone, within 0.01 fF.

We compared x1p with a sum of its C lines made with awk on the same extraction:

```
awk '/^C/ && ($2 == "X1P" || $3 == "X1P") && $2 $3 !~ /xint1_(sumn|cmfb)/ {s += $4}
     END {printf "%.3f fF\n", s * 1e15}' build/extracted/stage1.spice
```

It prints 467.210 fF against x1p_ff = 467.21. Kept to the lines between X1P and X1N, the same sum gives 125.810 fF against x1p_cross_ff = 125.81.

The plan quotes, for one side of the first build, x1 at 474 fF with 126 fF between the sides, the summing node of integrator1 at 209 fF with 42 fF and its top plate at 187 fF with 73 fF, and integrator2's summing node and top plate at 136 and 63 fF. The summing node, the top plate and every part between the sides agree with the bench to the femtofarad. The other three differ by what is left out:

- x1. The plan's 474 fF is X1P less Ci1's coupling alone (467.21 + 6.62 = 473.83 fF). The bench also leaves out the 6.6 fF to CMFB, the top plate of cmfb_cc, whose bottom plates are X1P and X1N. X1N carries 3.5 fF more than X1P, as in integrator1 alone.
- Integrator2. 136 and 63 fF are the totals with Ci2's 11.0 fF and Cs2's 10.7 fF still in (124.77 + 11.01 = 135.78 and 52.42 + 10.73 = 63.15 fF), so the plan did not take them out there as it did in integrator1.

The plan's figures name no side. Both sides of the summing node and the top plate round to its figures, and the two sides of any net differ by at most 4.65 fF (the first OTA's folding nodes).

## Settling budget at the worst point

On the OTAs' floorplans with the transconductance step, and with the step bench of the merged first integrator, the worst point of ota_step over the 18 points is still ss, -40 C, 1.62 V, where the OTA takes 10.50 ns with a tail of 0.99 ns (`signoff run signoff/stage1.toml --only spec -j 3`). The φ2 path's switches add at most 0.307 ns of time constant after the merge (see Switches). x1 settles in 16.93 ns there on the extracted stage1, with a tail of 1.99 ns, so the stage still doubles the OTA's time constant.

Before these changes the worst point of ota_step over the 18 points was ss, -40 C, 1.62 V, where the OTA took 14.88 ns to 0.1% of a 0.5 V step with the built switches' capacitance and no switch resistance (14.65 ns before the cascode bias change). The switches of the φ2 path add 0.424 ns of time constant there (series and common), about 2.9 ns at the 6.9 time constants of 0.1%, which gave the plan about 17.6 ns against the 20 ns of settle_x1. The settle bench on the extracted stage1 measures the whole path: x1 settles in 26.03 ns there with the summer load (see First stage), because the wiring of the integrator, and above all the couplings between its two sides, raise the tail's time constant from the 1.66 ns of the step bench to 3.28 ns. The step bench's fixed capacitances (0.40 pF at the input, 0.41 pF at the output with the summer) stand for about 1.11 and 0.90 pF a side in the extracted stage, cross couplings counted twice and the summer's 0.15 pF included (see the hand check of the settle bench).

The hand check of the step bench at tt, 27 C, 1.8 V (`make ota-hand`, schematic operating point) takes gm1 = 2.966 mS, the unit at 2 x 3.65 x 3.65 = 26.645 fF, the pair's gate capacitance (0.148 pF) and the bench's fixed capacitances, so β = 32 / (32 + 32 + (0.40 + 0.148) pF / 26.645 fF) = 0.378 and the effective load is 0.41 pF + 32 units x (1 - β) = 0.94 pF. τ = C / (β gm1) = 0.838 ns against 0.788 ns from the step bench's tail on the extracted ota at the same point (`tclsh bench/point.tcl build/hand/step_tt tt nom 27 1.8 build/extracted/ota.spice tclsh bench/ota/ota.tcl step ota`), 6% high. The hand figure leaves out the extracted cell's own capacitance and the second pole, which the loop's unity-gain frequency of β gm1 / C = 190 MHz now comes within a factor of two of. With 48 units on the input and the sizes of the row it was 1.155 ns against 1.371 ns, 16% low.

## Hand model of settling

We model each integrator in φ2 as the differential half circuit of one side. A coupling between the two sides counts twice in the differential load, so each net's part between the sides is added once more to its total. With Ci the feedback capacitance, Cin the input side (the DAC of integrator1, Cs2 of integrator2), Cp the rest of the joined summing node and top plate, and CL the output's load:

- β = Ci / (Ci + Cin + Cp), and the OTA sees Ceff = CL + Ci (1 - β), CL with Ci in series with Cin + Cp.
- Just after the step the OTA's input is v0 = 0.5 V · Ci / (Cin + Cp + Ci CL / (Ci + CL)), differential.
- The pair is linear below vlin = Itail / gm. Above it each output moves at Itail / 2 into Ceff, so slewing takes (v0 - vlin) Ceff / (β Itail).
- The linear part then takes τ ln(vlin / (β · 0.5 mV)) to 0.1% of the 0.5 V step (v0 in place of vlin if the pair never slews), with τ = k Ceff / (β gm) + τsw.
- τsw is each switch's on-resistance times the capacitance it charges: the series switch onto Cin and the top plate's wiring, plus, in integrator1, the MSB's phase and code switches (two switch_dac32 in series) onto its 16 units, and in integrator2 the common switch onto Cs2's 8 units.

k is the one calibrated factor. gm is the pair's gm of one side, as the ac bench prints it.

### Inputs

| input, a side | integrator1 | integrator2 | taken from |
|---|---|---|---|
| unit | 26.645 fF at tt, 31.276 fF with cap high | the same | the kit's MiM model on the 3.5 x 3.5 um unit |
| Ci | 32 units and 42.3 fF of coupling between x1 and the summing node | 8 units and 10.7 fF | the units; the coupling from the lines that nets_stage1 leaves out |
| Cin | 32 units and 44.0 fF from the bits' bottom plates to the top plate | 8 units and 10.7 fF | the same |
| wiring in Cp | 258.7 fF | 116.3 fF | summing node plus top plate less twice the coupling between them (14.3 and 4.2 fF, the series switch joins them), each part between the sides once more |
| switches in Cp | 0.346 pF at tt (series switch on, top-plate and reset switches off) | 0.071 pF | one-off runs of bench/switch/ron.spice at each point, at 1.1 V |
| pair's gate in Cp | 0.148, 0.138, 0.162 pF | 0.045, 0.041, 0.048 pF | operating point of the ac bench's deck at tt, the crossing and ss |
| wiring of the output | 342.8 + 13.4 fF | 142.9 + 4.0 fF | nets_stage1, mean of the two sides, and its part between the sides |
| CMFB | 3 units and 3.6 fF | 3 units and 3.1 fF | Cc (2 units) and Cr (1 unit), which φ2 joins to the output |
| OTA's own drains | 0.528, 0.519, 0.559 pF | 0.220, 0.216, 0.233 pF | cdd + capbd of every device on OUTP at the operating point |
| switches on the output | 0.045 pF (CMFB switch on, reset and Cs2's input switch off) | 0.021 pF | ron.spice runs |
| summer | 0.15 pF | 0.075 pF | the settle bench |
| gm and tail current | 2.972, 2.224, 2.528 mS and 0.253, 0.177, 0.184 mA | 1.203, 1.130, 1.081 mS and 0.110, 0.077, 0.080 mA | the same operating point |
| series switch | 128.7, 103.8, 146.4 Ω at 1.1 V | 827.5, 667.2, 972.0 Ω | ron.spice runs |
| DAC or common switch | 106.2, 85.6, 109.0 Ω each, the worse of 0.3 and 1.3 V | 159.6, 214.7, 731.3 Ω at 0.8 V | ron.spice runs |

Three figures in a cell are at tt, 27 C, 1.8 V, at the crossing of ff with res and cap high at -40 C and 1.62 V, and at ss with res and cap high at -40 C and 1.62 V. The wiring is from `tclsh bench/stage1/nets.tcl stage1 build/extracted/stage1.spice` after `make -j2 layouts` and `signoff extract signoff/stage1.toml stage1` on commit c39a02c. The operating points come from `tclsh bench/point.tcl FOLDER PROCESS RES TEMP 1.62 build/extracted/ota.spice tclsh bench/ota/ota.tcl ac ota` (and ota2), whose deck we ran once more with the pair's cgg, the tail's current and the output devices' capacitances printed after its op. The ron.spice runs are outside `make switch-ron`, on the cells of `signoff extract signoff/primitives.toml`, with headers composed as the probes compose theirs, from the kit's ff or ss files with res and cap high. Cs2 samples x1 in φ1, so in φ2 x1 carries only Cs2's open input switch.

The OTA's own drains hold about 0.53 pF a side in ota, not the 0.1 pF that the hand checks of the settle bench took. The ac bench agrees: gm1 / (2π · 233.5 MHz) at tt is 2.03 pF a side, of which 1.4 pF is the bench's load and about 0.13 pF the output's wiring.

### Calibration

At tt, 27 C, 1.8 V the model with k = 1 gives x1 in 14.09 ns against 12.582 ns from `tclsh bench/point.tcl build/hand/settle_tt tt nom 27 1.8 build/extracted/stage1.spice tclsh bench/stage1/settle.tcl`. k = 0.854 makes the two agree, and we keep it at every point and for both integrators.

| point | | β | CL | Ceff | τ by hand | τsw | v0 | vlin | slewing | linear | model | bench | tail τ, bench |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | x1 | 0.352 | 1.163 pF | 1.743 pF | 1.667 ns | 0.224 ns | 208 mV | 85 mV | 2.40 ns | 10.18 ns | 12.58 ns | 12.58 ns | 1.48 ns |
| | x2 | 0.330 | 0.546 pF | 0.696 pF | 1.755 ns | 0.266 ns | 182 mV | 91 mV | 1.75 ns | 11.15 ns | 12.90 ns | 13.26 ns | 1.65 ns |
| ff, high, -40 C, 1.62 V | x1 | 0.369 | 1.167 pF | 1.826 pF | 2.227 ns | 0.208 ns | 223 mV | 80 mV | 4.02 ns | 12.81 ns | 16.82 ns | 17.28 ns | 2.00 ns |
| | x2 | 0.348 | 0.557 pF | 0.727 pF | 1.847 ns | 0.266 ns | 196 mV | 68 mV | 3.45 ns | 11.00 ns | 14.45 ns | 14.68 ns | 1.69 ns |
| ss, high, -40 C, 1.62 V | x1 | 0.366 | 1.205 pF | 1.867 pF | 2.020 ns | 0.282 ns | 220 mV | 73 mV | 4.10 ns | 12.02 ns | 16.11 ns | 16.22 ns | 1.86 ns |
| | x2 | 0.345 | 0.570 pF | 0.740 pF | 1.987 ns | 0.492 ns | 193 mV | 74 mV | 3.23 ns | 13.25 ns | 16.49 ns | 16.74 ns | 2.00 ns |

τ by hand is Ceff / (β gm) before k. The bench column is `tclsh bench/point.tcl` with bench/stage1/settle.tcl at each point on the same extraction (folders build/hand/settle_tt, settle_ffhigh and settle_sshigh), and the tail's time constant of x2 is the bench's own procedure applied to its up step in the same record. With k = 1 the model gives 14.52 ns for x2 at tt, 18.79 and 16.06 ns at the crossing and 17.88 and 18.25 ns at ss.

### At the lowest-gm crossing

gm1 is lowest at the crossing of ff with high passives, -40 C, 1.62 V (2.224 mS). There the model gives x1 in 16.82 ns and x2 in 14.45 ns, so both close with 10% margin (18 ns). The settle bench at the crossing gives 17.28 and 14.68 ns, 2.7% and 1.6% over the model, and also inside 18 ns. The model reads between 0.7% and 2.7% under the bench at the three points, so it is slightly optimistic.

At ss, -40 C, 1.62 V the model gives x1 in 16.11 ns and x2 in 16.49 ns. `signoff run signoff/stage1.toml -j 3` on the same commit gives 16.217 and 16.739 ns there, the slowest of its twelve points for both and the same as `tclsh bench/point.tcl` at that point. The whole run of the build of branch ota gave 16.93 and 18.85 ns there. integrator2 drawn as a floorplan carries 143.7 fF on X2P, against 227.6 fF in the first build.

The crossing is not the slowest point of x2. ota2's gm is 1.130 mS there against 1.081 mS at ss, and the bench at the other cold crossings with high passives gives:

| point, -40 C, 1.62 V | x1 | x2 | x1_cs2 |
|---|---|---|---|
| ff, res and cap high | 17.28 ns | 14.68 ns | 7.61 ns |
| fs, res and cap high | 16.91 ns | 16.23 ns | 7.49 ns |
| sf, res and cap high | 16.46 ns | 15.22 ns | 23.50 ns |
| ss, res and cap high | 16.22 ns | 16.74 ns | 11.04 ns |

At sf the differential voltage on Cs2 settles within 0.5 mV of its value by about 10 ns, then drifts by 0.58 mV over the 60 ns that the bench holds φ1 and stays outside the band of the value at the end of the window until 23.50 ns. At ss the same drift peaks at 0.49 mV, just inside the band, and x1_cs2 reads 11.04 ns. We have not traced the drift. The crossing is outside the signoff points, where x1_cs2 is 19.5 ns at most.

### Net budgets

Ceff/β sets both the slewing and τ. In it a femtofarad on the output costs 1/β, and one on the summing node or top plate 1 + CL/Ci. We set integrator1's budgets at the crossing, where gm1 is lowest and x1 slowest, and integrator2's at ss, -40 C, 1.62 V, where x2 is slowest.

| at the design point | integrator1, crossing | integrator2, ss |
|---|---|---|
| 1/β, the output's cost | 2.71 | 2.90 |
| 1 + CL/Ci, the summing node's and top plate's cost | 2.12 | 3.18 |
| model, bench | 16.82 ns, 17.28 ns | 16.49 ns, 16.74 ns |
| the model's limit, 18 ns scaled by the model's error there | 17.52 ns | 17.73 ns |
| largest load on the output alone, total and part between the sides | 87.5 fF | 71.3 fF |
| the same, weighted by its cost | 237 fF | 207 fF |
| a third of it, on the output | 29.2 fF | 23.8 fF |
| a third of it, on the summing node and on the top plate each | 37.3 fF | 21.6 fF |

Each net's third went half to its total and half to its part between the sides, above the mean of the two sides, and was rounded down to the femtofarad. With every net at its third the model gives 17.44 ns for x1 at the crossing and 17.71 ns for x2 at ss. We then added each net's excess over its figure to the extracted stage1 (a capacitor between the sides and one from each side to VSS, so that nets.tcl reads each side exactly at its budget) and ran the settle bench on it. x1 took 18.20 ns at the crossing and x2 18.01 ns at ss, both over 18 ns. The model underrates what added capacitance costs: on x1 alone the budget's 27.8 fF added 0.43 ns in the bench and 0.22 ns in the model, and on the summing node and top plate together 0.47 and 0.37 ns. A variant of the model that takes the OTA's second pole into the loop (the slow root of s² + p2 s + p2 β gm / Ceff, with p2 the ac bench's pole2_mhz times a calibrated 2.3 in place of k) fits the six bench figures of the calibration table within 1.5%, but on x1 alone it still gives 0.26 ns for the 27.8 fF. We therefore scaled the thirds down. In integrator1 a scale of 0.75 still gave 18.01 ns at the crossing, so we took 0.65, and in integrator2 0.9. These are the rows of signoff/stage1.toml on nets_stage1:

| net | row, a side | row, between the sides | build, worst side | between the sides | margin, a side | margin, between |
|---|---|---|---|---|---|---|
| x1 | 352 fF | 22 fF | 347.76 fF (X1N) | 13.40 fF | 4.24 fF | 8.60 fF |
| summing node of integrator1 | 126 fF | 33 fF | 114.49 fF | 21.16 fF | 11.51 fF | 11.84 fF |
| top plate of integrator1 | 127 fF | 48 fF | 115.97 fF | 36.49 fF | 11.03 fF | 11.51 fF |
| x2 | 153 fF | 14 fF | 143.70 fF | 4.01 fF | 9.30 fF | 9.99 fF |
| summing node of integrator2 | 65 fF | 17 fF | 56.38 fF | 7.88 fF | 8.62 fF | 9.12 fF |
| top plate of integrator2 | 58 fF | 21 fF | 49.42 fF | 11.64 fF | 8.58 fF | 9.36 fF |

Each side has its own row on its total (net_x1p, net_x1n and so on) and one row holds the part between the sides (net_x1_cross and so on), which both sides print alike. `signoff sim signoff/stage1.toml nets_stage1` reads the build column and meets all 18 rows. With every net at these budgets, `tclsh bench/point.tcl FOLDER PROCESS high -40 1.62 STAGE tclsh bench/stage1/settle.tcl` on the extraction with the added capacitors gives:

| point, -40 C, 1.62 V | x1 | x2 |
|---|---|---|
| ff, res and cap high | 17.91 ns | 15.85 ns |
| fs, res and cap high | 17.51 ns | 17.43 ns |
| sf, res and cap high | 17.04 ns | 16.41 ns |
| ss, res and cap high | 16.77 ns | 17.89 ns |

and the model 17.20 ns for x1 at the crossing and 17.52 ns for x2 at ss. x1 on side N has the least margin. It carries 9.9 fF more than side P, and the budget is set on the mean of the two sides. tests/nets.test reads each row from signoff/stage1.toml and runs the bench on two synthetic stages whose budgeted nets lie 0.01 fF over and under their rows (tests/cases/nets_budget_over.spice and nets_budget_under.spice), each with couplings to its own MiM's other plate that the bench leaves out.

## Probe of the switch capacitance

Before the switches were drawn, we measured one probe gate. A transmission gate sized for 150 Ω at ss, -40 C, 1.62 V needs an 80 um nfet_01v8_lvt (L = 0.15 um) and a 72 um pfet_01v8_lvt (L = 0.35 um, the shortest the kit models).

| figure | at 0.8 V | at 1.1 V |
|---|---|---|
| on-resistance | 139 Ω | 142 Ω |
| capacitance at one terminal, switch on | 0.115 pF | 0.149 pF |
| capacitance at one terminal, switch off | 0.060 pF | 0.060 pF |

Probe switch_cap. The same gate at 2/4 um reads 6.33 kΩ at 0.8 V, as the plan measured.

At the first OTA's input in φ2 we count two conducting series switches (0.30 pF), the two top-plate switches to VCMI and the reset switch, all off (0.18 pF), the input pair's gate (about 0.07 pF) and wiring (0.05 pF), so Cp is about 0.6 pF and not 0.3 pF. β1 falls from 0.37 to 0.34 at ss with cap high. At x1 the off switches of Cs2 and of the reset, and a switched-capacitor CMFB of about 0.15 pF a side, raise the load from 0.25 to about 0.52 pF, and the effective load from 1.06 to 1.37 pF. For the same 1.9 ns time constant gm1 must then be about 2.2 mS instead of 1.6 mS.

Rule: size the switches first, and put their capacitance and the CMFB capacitors into β1 and the load before gm1 and the current are set. Together with the spread above, the plan's sizing would draw about 2.1 mA at the highest-current point, so the integrator and DAC sizing must be revisited before the OTA is sized.

## Hand checks of the probes

| probe figure | simulated | by hand |
|---|---|---|
| tail VDS at 1.10 V input, reset_headroom | 0.308 V | 1.10 V less a VGS of about 0.79 V, 0.31 V |
| branch current of the 16/1 core at tt, bias_spread | 3.30 uA | n UT ln 4 / R with n = 1.3 and R = 15.0 kΩ, 3.11 uA |
| spread of the 16/1 core without and with tc | 2.37 and 3.57 | (398/233) x (R ratio 1.354) = 2.31, times 1.182/0.795 = 3.43 |
| xhigh_po segment at tt (w 0.69, l 4.76) | 15.01 kΩ | 2000 Ω/sq x 4.70/0.634 plus two 92 Ω heads, 15.0 kΩ |
| on-resistance at 1.1 V, switch_cap | 142 Ω | the 2/4 um gate's 2.60 kΩ scaled by 4/72, 144 Ω |
