# First stage design notes

The first stage is not built yet. These notes hold the rules that its blocks and benches must follow where the plan left a gap, from the second review of the plan (see the design review, second table). Each rule names the probe that made its figures. The probes are `make probe-NAME`, outside CI, with decks in bench/probe/ and figures in build/probe/NAME/figures. They use representative devices, not the final cells.

## Timing

One period is 50 ns. The loop needs Y[n], which holds U[n], on the DAC before the first integrator starts to integrate, so Q1, the forming of E1, Q2 and the adder must all fit between the end of sampling and the rise of φ2. The plan's symmetric phases left about 1 ns for that, so we give the decisions their own interval.

| edge | time (ns) |
|---|---|
| P1 rises, P1D rises 0.5 ns later | 0 |
| P1 falls | 19.5 |
| P1D falls, U[n] is sampled, Q1 decides | 20.0 |
| E1 formed, Q2 decides, adder and DAC drivers settle | 20.0 to 28.0 |
| D[4:0] valid (1 ns setup) | 28.0 |
| P2 rises, P2D rises 0.5 ns later | 29.0 |
| P2 falls | 49.0 |
| P2D falls, D[4:0] may change after this | 49.5 |
| P1 of the next period rises | 50.0 |

- φ2 is 20 ns, which the settle rows already assume.
- φ1 shrinks to 19.5 ns. In it Cs2 samples x1 while the first OTA holds, so the settle bench must also report x1 settling onto Cs2 within 0.1% before P1 falls.
- Every stage1 bench drives the phases and D[4:0] with this timing, not with ideal instantaneous codes.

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
| VCP | gate of the PMOS cascodes, from a diode at a sixth of the unit's W/L carrying twice its current | 0.135 V | 0.477 V |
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

Each group is a cell of its own in its own ring, and `nookcell::compose` places them side by side and joins their pins with met4 drops to met3 tracks underneath. The cell is 6425 um², most of it in the two long-L pairs. It passes drc, lvs, pex, lef and rebuilt in `signoff run signoff/stage1.toml`, and the ring check finds its 102 devices enclosed.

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

In `signoff run signoff/stage1.toml` the 18 points settle between 0.028 and 0.196 us after the ramp, the slowest at ss, -40 C, 1.62 V, against the 5 us row. tests/bias.test checks the settling arithmetic on waveforms whose answer is known: a sample 1.01% off at 3 us sets 2.000 us and one 0.99% off does not, a run still moving in its last microsecond and one that ends at zero current fail, and a missing, garbled or short simulator output fails.

## OTAs

ota and ota2 are fully differential folded cascodes in nfet_01v8 and pfet_01v8, each with its own cgm_bias. An NMOS pair at L = 0.15 um runs near weak inversion into PMOS sources and PMOS folding cascodes, and NMOS cascoded sinks load the outputs. Half the tail takes the local NMOS bias and half takes the CMFB input, which the integrator's switched-capacitor CMFB will drive. The benches close the common-mode loop with a testbench source that drives CMFB from the output common mode against VCM = 0.8 V.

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

For a given gm/ID, L = 0.15 um has about half the gate capacitance of L = 0.25 um, and the longer lengths only cost capacitance. We take 300 um a side at L = 0.15 um, about 26.6 at 80 uA and 0.17 pF, which stays inside the 0.6 to 0.9 pF of Cp in the plan. ota2 takes 80 um a side at L = 0.15 um.

### Local bias

The first design mirrored the bias cell's VBN and VBP straight into W = 8.75 um fingers. In the schematic at tt the PMOS sources then carried a quarter of their intended current, because the bias cell's pfet_01v8 fingers are 0.42 um wide and the narrow-width effect of the kit moves their threshold against wide fingers. Each OTA therefore makes its own bias in its own geometry:

- a boost pair of 32 pfet_01v8 fingers, 0.42 x 1 um like the bias cell's mirror, on VBP, which gives 8 times the core current,
- an NMOS cascode mirror in 8 x 1 um fingers whose diode takes that current, with outputs for the two sinks and a feed of twice its input into the PMOS mirror,
- a PMOS cascode mirror in 8 x 1 um fingers whose diode takes the feed, with the two sources as outputs and the folding nodes on the join ports,
- the tail in 8.5 x 1 um fingers, half on the local NMOS gate and half on CMFB.

The cascode gates come from the bias cell. Its VCP branch was doubled to two units (ratio 2 in the VBN mirror), which lowers VCP by about 0.2 V so that the wide PMOS sources stay in saturation at the cold corners. The tail current follows from the common-mode loop, as twice the difference between a source and a sink, so gm1 is set by the source and sink ratios rather than by the tail device.

| | ota | ota2 |
|---|---|---|
| input pair, a side | 40 fingers of 7.5 x 0.15 um | 16 fingers of 5 x 0.15 um |
| NMOS mirror outputs (units of 16 um) | sinks 11 and 11, feed 2 | sinks 6 and 6, feed 2 |
| PMOS mirror outputs (units of 16 um, input 2 units) | sources 10 and 10 | sources 5 and 5 |
| tail, each half | 16 fingers of 8.5 x 1 um | 8 fingers of 8 x 1 um |
| area | 23105 um² | 18179 um² |

Both layouts place cgm_bias, the boost pair, the two mirrors, the tail pair and the input pair side by side with `nookcell::compose`. They pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/stage1.toml`, and the ring check finds every device of both inside its ring.

### Results

The benches are bench/ota/ota.tcl. Each scales the res_xhigh_po bodies of the extracted cell for the run's temperature and res corner, and runs at tt, ss and ff, at -40, 27 and 125 C and 1.62 and 1.98 V:

- ac: the open-loop response with 1.4 pF on each output, the effective load of the plan. It gives gain_db at 10 Hz and, beside it, the unity-gain frequency and phase margin, gm of the input pair (the sum over its extracted fingers), the least VDS - VDSAT of the tail fingers and the supply current.
- swing: the OTA as an inverting amplifier with 1 MΩ input and feedback resistors, swept from the balanced point outwards in two halves of 50 mV steps. The incremental gain is the output over the difference at the OTA's own inputs. range_vpp is the widest range centred on the common mode where it stays at 37 dB or more, and min_gain_db and min_gain_loop_db the least gain over 0.4 and 0.6 Vpp (0.244 Vpp for ota2).
- startup: VDD and VCMI ramp from 0 V in 1 us with every node at 0 V, and the bias core current inside the OTA must settle within 1%, judged by the same arithmetic as bias_startup.

The figures are from `signoff run signoff/stage1.toml`, the worst of each row over its 18 points and the range of the others.

| row | cell | bound | worst | at | range over the 18 points |
|---|---|---|---|---|---|
| ota_gain | ota | 40 dB or more | 62.77 dB | ff, 125 C, 1.62 V | 62.77 to 72.79 dB |
| ota_swing_range | ota | 0.4 Vpp or more | 1.292 Vpp | ff, 125 C, 1.62 V | 1.292 to 2.594 Vpp |
| ota_swing_gain | ota | 37 dB or more | 59.00 dB | ff, 125 C, 1.62 V | 59.00 to 64.09 dB |
| ota_swing_loop | ota | 37 dB or more | 58.04 dB | ff, 125 C, 1.62 V | 58.04 to 64.05 dB |
| startup | ota | 5 us or less | 0.695 us | ss, -40 C, 1.62 V | 0.115 to 0.695 us |
| gm1 | ota | 2.2 mS or more | 2.433 mS | ss, -40 C, 1.62 V | 2.433 to 3.389 mS |
| ota2_gain | ota2 | 40 dB or more | 61.61 dB | ff, 125 C, 1.62 V | 61.61 to 71.52 dB |
| ota2_swing_range | ota2 | 0.244 Vpp or more | 1.291 Vpp | ff, 125 C, 1.62 V | 1.291 to 2.591 Vpp |
| ota2_swing_gain | ota2 | 37 dB or more | 55.48 dB | ff, 125 C, 1.62 V | 55.48 to 58.63 dB |
| gm2 | ota2 | 0.75 mS or more | 1.066 mS | ss, -40 C, 1.62 V | 1.066 to 1.406 mS |

Beside the gain, the ac bench of ota gives a unity-gain frequency of 156 to 214 MHz with 1.4 pF a side and a phase margin of 36 to 41 degrees in open loop, and the least VDS - VDSAT of its tail is 0.328 V at ss, -40 C, 1.62 V. ota2 gives 90 to 119 MHz, 58 to 64 degrees and 0.294 V. The phase margin is that of the open loop. In the integrator the feedback factor of about 0.34 lowers the loop's crossing, and the settle rows of the first stage will check the step response.

### Hand checks

`make ota-hand` runs bench/ota/hand.spice on the schematic at tt, 27 C, 1.8 V with the same load and common-mode loop. The operating point gives gm1 = 2.842 mS, and the cascoded output resistances are (gm + gmb) / (gds_cascode (gds_source + gds_pair)) = 2.239 MΩ on the PMOS side and (gm + gmb) / (gds_cascode gds_sink) = 2.100 MΩ on the NMOS side. gm1 times the two in parallel gives 69.77 dB against 69.66 dB from the ac analysis of the same deck. gm1 / (2π 1.4 pF) gives 322.8 MHz against 240.4 MHz. The simulated figure is lower, because the folding nodes put a second pole near the unity-gain frequency, which the phase margin of about 45 degrees shows. The extracted cells read lower again, because the extraction adds the drain capacitance of the output devices.

### Current

Each ac run prints the supply current of the OTA with its own bias (command.log of each point under build/signoff/stage1/spec/ota_ac and ota2_ac). The first stage draws nothing else from VDD, because the clock drivers and references are outside it and the CMFB is switched-capacitor.

| point | ota | ota2 | total |
|---|---|---|---|
| ss, res and cap high, -40 C, 1.62 V (lowest) | 0.426 mA | 0.231 mA | 0.657 mA |
| tt, 27 C, 1.62 V | 0.581 mA | 0.315 mA | 0.896 mA |
| ff, res and cap low, 125 C, 1.98 V (highest) | 0.837 mA | 0.454 mA | 1.291 mA |

The total at the highest-current point is 1.291 mA, under the 1.35 mA that keeps 10% below the 1.5 mA row, so the unit capacitor stays at 4 x 4 um for the DAC and the integrators. This is the first attempt, and no resizing was needed. The ratio of the two ends, 1.96, is the bias spread, as it should be when every current is a mirror of the core.

## DAC array

dac5 is the feedback DAC of the first integrator: one `nookcell::mim_array` of 8 x 8 active units of 4 x 4 um, 32 a side, in a ring of dummy units, 10 x 10 units and 89.2 x 61.46 um in all (5482.2 um²). The unit stays at 4 x 4 um, because the current table above left the stage under 1.35 mA. layout/dac5.tcl builds it and netlist/dac5.spice is its netlist.

| port | what |
|---|---|
| TOP_P, TOP_N | top plates of the two sides, met5 spines left and right of the array |
| B0_P to B4_P, B0_N to B4_N | bottom plates of the bits of 1, 2, 4, 8 and 16 units, met2 buses under the array |
| FIXED_P, FIXED_N | bottom plate of the fixed unit of each side |
| VSS | the met2 shield and the dummy units |

### Placement

Side P takes rows 0, 2, 5 and 7 of the array and side N rows 1, 3, 4 and 6, counted from the top, so each side is symmetric about the array's middle row. Both sides hold the same map, one row of it in each of their rows, top first:

| side row | columns 0 to 7 |
|---|---|
| 1 | B4 B3 B4 B1 B4 B2 B3 B4 |
| 2 | B3 B4 B4 B0 B4 B3 B4 B2 |
| 3 | B2 B4 B3 B4 FIXED B4 B4 B3 |
| 4 | B4 B3 B2 B4 B1 B4 B3 B4 |

The map is the same after a turn of 180 degrees about the centre, with B0 and FIXED swapped, so every bit of two or more units has its centroid at the array centre on each side, and B0 and FIXED sit as a pair beside it.

Two things in a unit's surroundings change its wiring to its own top plate. A unit in an edge column has a dummy on one side, and a unit of N in rows 3 and 4 has a row of its own side next to it, whose stripe and top plates it sees. Each bit takes its share of both where its size allows: B4 and B3 have a quarter of their units in the edge columns and B2 half of them (2 of 4, because its units come in turned pairs); in the map's rows 2 and 3, which are rows 3 and 4 for N, B4, B3 and B2 have half their units, B1 none, and B0 and FIXED their one unit each. A channel carries the lines of the groups in the column beside it, at most three a side and six in all, so units stand 4.5 um apart in a row.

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
| B0 | 1 | 1.72997 fF | -0.00293% | 1.74409 fF | 0.01982% |
| B1 | 2 | 1.73243 fF | 0.00389% | 1.72984 fF | -0.01958% |
| B2 | 4 | 1.73070 fF | -0.00092% | 1.73722 fF | 0.00083% |
| B3 | 8 | 1.73015 fF | -0.00243% | 1.73638 fF | -0.00151% |
| B4 | 16 | 1.73148 fF | 0.00125% | 1.73711 fF | 0.00052% |
| FIXED | 1 | 1.73039 fF | -0.00176% | 1.74409 fF | 0.01982% |

Each error is the bit against its share of its side. The largest ratio error is 0.0394%, B0_N over B1_N, against the 0.1% row. The MSB against the rest of its side is 0.00250% on P and 0.00103% on N, 2.5e-5, inside the 1e-4 that the sndr row needs. The spread on N is the row effect above: the units of N in rows 3 and 4 read about 0.014 fF more than those in rows 1 and 6, and B0 and B1, which cannot split, carry it.

The coupling from a group to the other side's top plate is 0.015 to 0.38 fF. Taking it into the differential weight of each bit (both sides' own capacitance less both cross terms, from the `make dac-hand` figures below), the largest bit error against its share is 0.0136% (B1) and the MSB against the rest 0.0025%. Between bottom plates the lines couple by up to 28 fF (B2_P to B3_N); this loads the DAC drivers and does not move charge onto a top plate while they hold their levels.

### Hand checks

The kit's MiM is 2 fF/um² over the drawn sides each grown by 0.15 um, so a 4 x 4 um unit is 2 x 4.15 x 4.15 = 34.445 fF: 32 fF of area, 2.4 fF along its 16 um of edge and 0.045 fF at the corners. The bench reads 34.445 fF for every extracted unit, and B4_P sums to 16 x 34.445 = 551.12 fF.

`make dac-hand` extracts dac5 with `signoff extract`, drives one bottom plate at a time with 1 V at 1 MHz in ngspice at tt, holds both top plates at 0 V and takes each capacitance from the top plate's current. B0_P reads 36.175 fF to TOP_P against 34.445 + 1.72997 = 36.17497 fF from the bench, and B4_P 578.824 fF against 551.12 + 27.7037 = 578.8237 fF. B4_N reads 578.914 fF to TOP_N and 0.37906 fF to TOP_P, as the bench's comment lines give.

### Planted fault

tests/faults/msb_unit_open_lvs.patch leaves out the contact from the li jumper of the first B4_P unit to the B4_P line in the layout generator, so that unit's bottom plate floats. signoff plants it in a copy and lvs on dac5 must fail. The second fault on this array, which must fail the sndr row, waits for the sndr bench.

## Settling budget with the switches

A transmission gate sized for 150 Ω at ss, -40 C, 1.62 V needs an 80 um nfet_01v8_lvt (L = 0.15 um) and a 72 um pfet_01v8_lvt (L = 0.35 um, the shortest the kit models).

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
