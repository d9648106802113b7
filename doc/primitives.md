# Layout primitives

Every procedure lives in the namespace `nookcell`, runs inside Magic with the sky130A technology and takes its sizes in um on the 0.005 um grid. A size off the grid is refused, not rounded. `layout/build.tcl` sources `layout/nookcell.tcl`, runs one build script and exits non-zero on any Tcl error, and `nookcell::write` saves the cell, its GDS, its LEF and a flat copy for the ring check into build/.

`layout/nookcell.tcl` holds what every family shares: units, shapes and vias, pins and the output. It sources one file for each family from `layout/nookcell/`: guard_ring.tcl, mos.tcl (the MOS rows, the centroid pair and the cascode mirror), resistor.tcl, pnp.tcl, mim.tcl, switch.tcl, inverter.tcl, diode.tcl and compose.tcl (the composition of finished cells).

## Guard rings

`nookcell::guard_ring CELL TYPE WIDTH HEIGHT RING_WIDTH ?PORT?` writes a ring on its own, and `nookcell::draw_ring` draws the same ring into the cell being built, around an interior whose lower-left corner is given. TYPE is `ptap` (for NMOS), `nwell` (for PMOS and the pnp's base) or `ntap`, an n-tap ring whose well lies under the ring only (the pnp's outer guard ring). WIDTH and HEIGHT are the clear interior inside the tap.

The tap diffusion, li and met1 are the same frame, so the met1 ring is one piece and serves as the port. Cuts are drawn as single squares, licon and mcon stacked, at a 0.36 um pitch:

- Across a side, as many cuts fit as leave 0.06 um of li and met1 at each edge (li.5, m1.4).
- The top and bottom strips hold the corners. Their cuts stop 0.12 um short of the outer ends, which keeps licon.7 at every corner cut.
- The side strips start one cut space (0.19 um) past the corner cuts, so a side shorter than about 0.43 um has no cut of its own and is fed from the corners.

We first drew the cuts as one contact frame and let Magic place them. That passed on large rings but failed li.5 and licon.7 at the corners of small ones, where a cut fell at the end of a strip. The square cuts hold on every size.

The n-well ring draws its well 0.18 um beyond the tap and across the whole interior, so that PMOS devices placed inside share it.

| limit | value | rule |
|---|---|---|
| ring width | 0.29 um or more | one cut with 0.06 um either side |
| interior | 0.27 um or more each way | difftap.3 across the interior |

Anything under these limits, a negative size, a size that is not a number and a type other than ptap, nwell or ntap is refused with an error that names the argument (tests/guard_ring.test).

### Signed cells

| cell | type | interior (um) | ring (um) | port | area (um²) |
|---|---|---|---|---|---|
| guard_ring_p | ptap | 10.0 x 8.0 | 0.50 | VSS | 104.06 |
| guard_ring_p_wide | ptap | 40.0 x 24.0 | 1.20 | VSS | 1136.6 |
| guard_ring_p_narrow | ptap | 0.5 x 0.3 | 0.29 | VSS | 1.50 |
| guard_ring_n | nwell | 10.0 x 8.0 | 0.50 | VDD | 106.33 |
| guard_ring_n_wide | nwell | 40.0 x 24.0 | 1.20 | VDD | 1144.3 |
| guard_ring_n_narrow | nwell | 0.5 x 0.3 | 0.29 | VDD | 1.79 |

The areas are those that `signoff run signoff/primitives.toml` reports. In that run every ring passes drc (KLayout and Magic), pex, lef and rebuilt. Its lvs refuses a cell with no device, so each ring's lvs item stays pending with a 'tool:' row, and `check/port_match.tcl` stands in (see below).

## Centroid pair

`nookcell::centroid_pair CELL TYPE W L FINGERS MULTIPLIER DUMMIES PATTERN ?RING_WIDTH? ?ABOVE?` draws two matched devices, A and B, and returns the plan of their guard ring. The build script then calls `nookcell::enclose CELL PLAN`, which draws the ring with `draw_ring` (ptap for nmos, n-well for pmos, 0.5 um wide unless given) and puts the bulk port on its met1. TYPE is `nmos` (nfet_01v8) or `pmos` (pfet_01v8).

| parameter | meaning |
|---|---|
| W | finger width, 0.42 um or more |
| L | gate length, 0.15 um or more |
| FINGERS | fingers of one unit, even; a unit has its drains inside and a source at each end |
| MULTIPLIER | repeats of the pattern along a row |
| DUMMIES | dummy gates at each end of every row, at least 1 |
| PATTERN | `ABBA` (one row) or `ABBA/BAAB` (two rows) |

Each device gets FINGERS x 2 x MULTIPLIER fingers in every row. A row is one continuous diffusion, so neighbouring units share a source. The dummies share the outer source region, all their diffusion ties to S, and their gates run in li to the ring, which holds them off.

In two rows the second row is mirrored and its labels swapped. The channel between the rows holds four gate buses (li and met1, with mcon all along). Row 1 reaches GA on the near bus and GB on the far one, and row 2 the other way round, so each device has half its gates on a short poly run and half on a long one. Drains and sources go up from row 1 to met2 buses in the order DA, DB, S, and down from row 2 in the order DB, DA, S. Met3 risers just outside the ring at both ends join the upper and lower buses, with DA outermost on the left and DB outermost on the right, so that a cell above can reach the risers and the gate jumpers in columns of their own. A met2 jumper joins the two GA buses at the left end and one joins the GB buses at the right.

Gates shorter than 0.28 um get wider diffusion between them (0.64 um of gate pitch in all), so that the NPC around neighbouring gate contacts keeps the 0.27 um of npc.2. KLayout's deck found the narrower spacing in the OTA's L = 0.15 um pair, where Magic's rules had passed it.

| port | layer | net |
|---|---|---|
| DA, DB | met3 (left risers) | drains |
| GA, GB | met2 (jumpers) | gates |
| S | met3 (left riser) | common source and dummy diffusion |
| VSS or VDD | met1 (ring) | bulk and dummy gates |

One row (`ABBA`) has no risers, its ports are the met2 buses and the met1 gate buses, and every A gate and drain sits on the nearer bus. That row is not symmetric in its wiring (see below).

### Gates apart

With ABOVE set to A or B, that gate's bus runs above every row and the other gate's below it, so that the two gate buses never run side by side. The drain and source buses then run in met2 over each row, the upper gate's drain along the top, S along the middle and the other drain along the bottom, which needs W of 1.34 um or more. In two rows the channel holds the first row's lower gate bus, a bulk line in li and met1 tied to the ring at both ends, and the second row's upper gate bus. DA rises between the rows only at the left end and DB only at the right end, with S at both ends inside them. A value other than A or B and a W under 1.34 um are refused. ota and ota2 draw their input pairs with ABOVE = A.

| port | two rows | one row |
|---|---|---|
| DA | met3 riser outside the ring, outermost at the left end | met2 bus over the row, at its top with A above |
| DB | met3 riser outside the ring, outermost at the right end | met2 bus over the row, at its bottom with A above |
| upper gate (GA with A above) | met3 jumper inside the ring over the first dummy gate, from the bus above the first row to the bus above the second | met1 bus above the row |
| lower gate | met3 jumper inside the ring over the last dummy gate, from the bus below the first row to the bus below the second | met1 bus below the row |
| S | met3 riser at the left end, inside DA's | met2 bus along the middle of the row |

The signed cells keep the default, with both gate buses in the channel.

### Signed cells

| cell | type | W x L (um) | fingers per device | pattern | dummy gates | area (um²) |
|---|---|---|---|---|---|---|
| centroid_pair | nmos | 5 x 0.5 | 8 (40 um) | ABBA/BAAB | 4 | 262.74 |
| centroid_pair_p | pmos | 3 x 0.5 | 8 (24 um) | ABBA, twice along | 2 | 145.53 |

centroid_pair is sized like the OTA input pair of the plan. At 80 uA a side it runs at 1 uA per square, near weak inversion. Both cells pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/primitives.toml`, which also reports the areas, and both pass the ring check.

The wiring capacitance that Magic extracts (`signoff extract signoff/primitives.toml centroid_pair centroid_pair_p`, build/extracted/) shows the symmetry. In the two-row cell every coupling of DA equals that of DB to all six digits that Magic prints. In the one-row cell they differ, most in the gate-to-bulk coupling, where B has 1.56 times that of A.

| coupling (fF) | centroid_pair, A | centroid_pair, B | centroid_pair_p, A | centroid_pair_p, B |
|---|---|---|---|---|
| drain to S | 7.634 | 7.634 | 2.963 | 3.662 |
| drain to own gate | 1.545 | 1.545 | 1.091 | 0.848 |
| drain to bulk | 2.228 | 2.228 | 0.471 | 0.487 |
| gate to S | 1.791 | 1.791 | 1.140 | 0.848 |
| gate to bulk | 1.908 | 1.908 | 1.801 | 2.814 |

### Ratio bench

`tclsh bench/ratio/pair_ratio.tcl SCHEMATIC [EXTRACTED]` reads both netlists (the extracted one from SIGNOFF_NETLIST when it is not given) and groups the MOS devices by model, gate, drain and source (in either order) and bulk. A group's size is the sum of W x nf x m / L. The bench prints, as `error_pct`, the largest error of the ratio between any two groups in the extraction against the same ratio in the schematic, both ways round, so a dummy group counts too. Parasitic C and R lines are skipped. A second subcircuit, a group that one side lacks, a model that is not a kit MOS, a parameter with no value, an unreadable line, a missing `.ends` and a missing file fail with a message and a non-zero exit.

signoff runs it as the command bench pair_ratio on centroid_pair, and as mirror_ratio, a row of our own with the same 0.1% bound, on cascode_mirror. Both read 0% in `signoff run signoff/primitives.toml`, as drawn fingers of one size should. tests/pair_ratio.test holds cases just past (0.101%) and just inside (0.099%) the bound, a larger A and a larger B, and a short finger checked by hand: one of eight B fingers with L = 0.505 um gives B = 7 x 5/0.5 + 5/0.505 = 79.90099, so A/B is 0.123916% high, which the bench prints.

## Cascode mirror

`nookcell::cascode_mirror CELL TYPE W L FINGERS MULTIPLIER DUMMIES RATIO ?RING_WIDTH? ?SPLIT? ?TAPS? ?SIDES?` draws a cascoded mirror of ratio 1:RATIO and returns its ring plan for `enclose`. The lower devices M1 (input) and M2 (output) sit in the bottom row and their cascodes C1 and C2 right above them. IN drives the lower gates, so with VC biased about one saturation voltage above a gate-source voltage the mirror is the wide-swing kind that the OTA sinks use.

A row holds MULTIPLIER input units and RATIO x MULTIPLIER output units, the input units spread evenly and symmetric about the middle where the counts allow (a 1:3 mirror with one input unit is half a unit off centre). Every unit is a diffusion island of its own, because neighbouring cascodes of M1 and M2 have different sources. The dummies are one island at each end of both rows, all terminals on the bulk. Each lower unit's drain joins its cascode's source through a met2 jumper across the channel, and a met3 bus in the channel joins the jumpers of one device. The lower sources run in met1 straight into the ring.

| port | layer | net |
|---|---|---|
| IN | met2 | input drain and lower gates |
| OUT | met2 | output drain |
| VC | met1 | cascode gates |
| VSS or VDD | met1 (ring) | sources, bulk and dummies |

ratio may also be a list, one ratio for each output, with ports OUT1, OUT2 and on; the outputs share the row after the input units, each taking the next free place while it is furthest behind its share. With the optional taps set, the join bus of each device (the lower drain and the cascode source) is a port too, XIN and XOUT1 and on, which makes a folded cascode's PMOS sources and folding cascodes one mirror whose joins are the folding nodes. The outputs named in the optional split list (counted from 1) have their lower sources on a met2 bus of their own under the bottom row, port SOUT (or SOUT1 and on), instead of the ring. The bias cell uses both: its core is a 1:4 mirror with the output's sources on the resistor, and its VBN branch a mirror with outputs of 1 and 4.

### Sides apart

The optional SIDES names two outputs, counted from 1, as the two sides of a differential mirror. The second side is drawn upside down, its lower devices in the top row and its cascodes in the bottom row, with its output bus under the bottom row, while the first side's bus stays above the top row. Where a unit of one side meets a unit of the other, a drain then faces the other unit's supply source, and no bus of one side runs beside a bus of the other. A join bus still crosses the other side's join strips, which lie two layers below it in met1. The first side's join bus runs in met3 over the top row and the second side's over the bottom row, and the other joins stay in the channel. Each row now holds cascodes and lower devices, so the channel carries a VC bus along each row, joined by a met2 jumper at the right end, and one bus in its middle for the lower gates of both rows, which the IN strap reaches. SIDES must name two different outputs, and the second side cannot have a split source.

| port | with SIDES |
|---|---|
| first side's OUT | met2 bus above the top row, as without SIDES |
| second side's OUT | met2 bus under the bottom row |
| first side's XOUT | met3 bus over the middle of the top row |
| second side's XOUT | met3 bus over the middle of the bottom row |
| IN, VC, XIN, other outputs | as without SIDES |

The lower devices of the two sides lie in different rows, W plus the channel apart (14 um in ota's source mirror), so a gradient across the rows enters the ratio of the two sides, which the order along the row does not cancel. ota and ota2 draw both mirrors with SIDES {1 2}. The signed cells keep the default.

| cell | type | W x L (um) | fingers per unit | ratio | M1, M2 | area (um²) |
|---|---|---|---|---|---|---|
| cascode_mirror | nmos | 2.5 x 1.0 | 2 | 1:4 | 5 um, 20 um | 225.99 |
| cascode_mirror_p | pmos | 2.0 x 1.0 | 2 | 1:2, twice along | 8 um, 16 um | 237.45 |

Both pass drc, lvs, pex, lef, rebuilt and the ring check in the same signoff run.

### Characterisation

`make mirror` extracts cascode_mirror with `signoff extract`, sweeps its output at tt, 27 C, 1.8 V with 27.5 uA into IN and VC at 1.15 V (bench/mirror/mirror_dc.spice), and prints the operating point of the schematic at the same bias (mirror_op.spice). IN sits at 0.801 V, and the lower devices have 0.29 V of VDS against a saturation voltage of 0.19 V.

| VOUT | output current against 4 x IIN | output resistance | by hand |
|---|---|---|---|
| 0.6 V | -0.141% | 0.774 MΩ | 0.721 MΩ |
| 1.2 V | +0.129% | 3.71 MΩ | 3.55 MΩ |

The hand figures use the operating point. The output resistance is (gm + gmb) / (gds_C2 gds_M2), which at 1.2 V is (1.011 + 0.196) mS / (8.34 uS x 40.7 uS) = 3.55 MΩ, 4% under the sweep. The ratio error comes from the VDS of M2 against M1, gds_M2 (V(X2) - V(X1)) / ID = 40.7 uS x (0.2961 - 0.2927) V / 110.1 uA = +0.128%, against +0.129% from the sweep. At 0.6 V the output cascode has only 0.31 V of VDS, its gds rises to 36.7 uS, and the output resistance falls to a fifth.

## xhigh_po resistor

`nookcell::xhigh_resistor CELL W L SEGMENTS DUMMIES ?RING_WIDTH?` draws SEGMENTS res_xhigh_po bodies side by side and joins them in series in met1 at alternate ends, from port A to port B. W must be one of the kit widths (0.35, 0.69, 1.41, 2.85 or 5.73 um) and L, the drawn body, at least 0.5 um. Each end carries the 2.16 um poly contact that licon.1c asks for, with li, mcon and met1 over it. DUMMIES segments of the same size stand at each side, and both of their ends are tied to the ring. The procedure returns the plan of a ptap ring, which `enclose` draws, and the bulk port is VSS.

Magic extracts each segment as sky130_fd_pr__res_xhigh_po_<W> with l = L + 0.16 um, and the hand-written netlists use the same l. The segments stand 0.5 um apart (poly.2 asks 0.21 um) and 0.6 um from the ring (poly.9 asks 0.48 um).

| cell | W (um) | L (um) | segments | dummies | area (um²) |
|---|---|---|---|---|---|
| xhigh_resistor | 0.69 | 2.2 | 2 | 1 each side | 60.19 |
| xhigh_resistor_narrow | 0.35 | 1.0 | 3 | 2 each side | 61.38 |

Both pass drc, lvs, pex, lef, rebuilt and the ring check in `signoff run signoff/primitives.toml`. xhigh_resistor is the bias resistor of the plan. ngspice reads the extracted cell as 14.884 kΩ at tt and 27 C, and 14.812 kΩ with the body's temperature coefficients put back (`make resistor-tc`, build/resistor_tc/cell_figures). By hand, each segment is 2000 x 2.3008 / 0.634 = 7258 Ω of body and 2 x 92.07 Ω of heads, 14.884 kΩ for the two at the kit's 25 C.

## n-diffusion resistor

`nookcell::nd_resistor CELL W L SEGMENTS DUMMIES ?RING_WIDTH?` draws res_generic_nd segments in the same arrangement as the xhigh_po resistor: bodies side by side, joined in series at alternate ends from A to B, dummies at both sides tied to the ring, a ptap ring with VSS. The body is Magic's ndiffres, and each end is 0.36 um of n-diffusion with one contact, li, mcon and a met1 pad. W is at least 0.42 um, which the end contact needs, and L at least 1 um. Magic extracts each segment as sky130_fd_pr__res_generic_nd with the drawn w and l. The xhigh_po resistor and this one share `resistor_segments`.

| cell | W (um) | L (um) | segments | dummies | area (um²) |
|---|---|---|---|---|---|
| nd_resistor | 0.42 | 13.7 | 4 | 1 each side | 116.44 |
| nd_resistor_wide | 1.0 | 5.0 | 3 | 2 each side | 70.32 |

Both pass drc, lvs, pex, lef, rebuilt and the ring check in `signoff run signoff/primitives.toml`. nd_resistor is the second half of the bias resistor. ngspice keeps the coefficients of this model-card resistor (tc1 = 1.422e-3/K, tc2 = 6.569e-7/K², about 30 C), and tests/nd_tc.test holds a 0.42 x 100 um segment at tt to them: 24.92, 27.46 and 31.45 kΩ at -40, 27 and 125 C (10 uA through it), within 0.1% of the hand ratios f(T)/f(27) with f(T) = 1 + tc1 (T - 30) + tc2 (T - 30)². At 27.46 kΩ per 100 um the default cell is 15.05 kΩ.

## Ringed pnp

`nookcell::ringed_pnp CELL ?EMITTER? ?RING_WIDTH?` draws a vertical pnp from its layers, with no kit cell placed or copied. From the centre outwards it holds:

- a square p+ emitter of 3.40 um (or 0.68 um) with one contact area, li and met1 over it,
- the base, Magic's pnp well type, with an n-tap contact ring 0.45 um outside the emitter,
- a p-tap collector ring 0.40 um outside the base well,
- an n-well guard ring whose well starts 1.40 um outside the base well (nwell.2a asks 1.27 um) and does not cover the inside.

The guard ring uses `draw_ring` with the type `ntap`, which draws the well under the ring only. Magic extracts the device as sky130_fd_pr__pnp_05v5_W3p40L3p40 (or W0p68L0p68) from the 11.56 um² (or 0.4624 um²) emitter, with the collector on the substrate that the p-tap ring ties.

| port | layer | net |
|---|---|---|
| E | met1 | emitter |
| B | met1 (base ring) | base |
| VSS | met1 (collector ring) | collector and substrate |
| VDD | met1 (guard ring) | guard well |

| cell | emitter | device | area (um²) |
|---|---|---|---|
| ringed_pnp | 3.40 x 3.40 um | sky130_fd_pr__pnp_05v5_W3p40L3p40 | 103.63 |
| ringed_pnp_small | 0.68 x 0.68 um | sky130_fd_pr__pnp_05v5_W0p68L0p68 | 55.65 |

Both pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/primitives.toml`, and the ring check finds the emitter inside the closed base ring.

### Characterisation

`make pnp` extracts ringed_pnp and ringed_pnp_small with `signoff extract` and runs bench/pnp/pnp_vbe.spice on the extracted netlists at tt. Each cell is connected as in a bandgap, with base and collector at 0 V, the guard ring at 1.8 V and the emitter fed from a current source of 1 uA or 10 uA. The figures below come from `make pnp`, and we take n as ΔVBE over (kT/q) ln 10, the emission coefficient seen at the terminals.

| temperature | VBE at 1 uA | VBE at 10 uA | ΔVBE | (kT/q) ln 10 | n |
|---|---|---|---|---|---|
| -40 C | 804.123 mV | 851.195 mV | 47.07 mV | 46.26 mV | 1.018 |
| 27 C | 679.572 mV | 740.293 mV | 60.72 mV | 59.56 mV | 1.020 |
| 125 C | 484.610 mV | 565.476 mV | 80.87 mV | 79.00 mV | 1.024 |

The model's own NF for the 3.40 um emitter is 1.0009. Most of the excess comes from the model's reverse Early voltage (VAR = 4.3 V, which acts on VBE directly with VBC at 0) and from its high-injection knee (IKF = 386 uA). At 10 uA, VBE falls by 1.732 mV/K from -40 C to 125 C.

The small cell (0.68 um emitter) under the same bias:

| temperature | VBE at 1 uA | VBE at 10 uA | ΔVBE | (kT/q) ln 10 | n |
|---|---|---|---|---|---|
| -40 C | 853.575 mV | 907.341 mV | 53.77 mV | 46.26 mV | 1.162 |
| 27 C | 742.539 mV | 812.833 mV | 70.29 mV | 59.56 mV | 1.180 |
| 125 C | 566.849 mV | 662.951 mV | 96.10 mV | 79.00 mV | 1.216 |

At 10 uA its VBE falls by 1.481 mV/K. The model's NF is 1.028, but 10 uA is already near the knee of this emitter (IKF = 33 uA, lowered further by TIKF1 as the temperature rises), and its 219 Ω emitter resistance drops about 2 mV at 10 uA. n therefore rises with temperature, and ΔVBE is not a clean PTAT voltage at this current. ringed_pnp is the cell for a ΔVBE core between 1 uA and 10 uA, and ringed_pnp_small should run well below 10 uA wherever ΔVBE matters.

## MiM unit array

`nookcell::mim_array CELL GROUPS ?W? ?L? ?RINGS? ?TOPS? ?CLEAR? ?OPTIONS?` draws an array of sky130_fd_pr__cap_mim_m3_1 units, W x L each (4 x 4 um by default, 2 um at least), surrounded by RINGS rings of dummy units. GROUPS is the group map, a list of rows (top row first) that names the group of each active unit. Each group becomes a port of its own name, with TOP for the common top plate and VSS for the shield and the dummies. TOPS, when given, names the top plate of each active row, with two names at most; the DAC array uses it for its two sides.

Every unit is drawn the same way:

- The bottom plate is met3, 0.15 um beyond the top plate, with a tab on its left.
- The top plate rises through mimcc to met4 over the unit and through one via4 at its centre to a met5 plane over the whole array. The plane is the TOP port.
- The tab drops through via2 and via1 into a hole of a met2 shield that covers the array and is tied to VSS. Under the shield an li jumper runs to the group's met1 line in the channel left of the unit column.

The group lines run down the channels to one met2 bus per group under the array. A channel carries only the lines of the groups in the column to its right. Their order turns by one place from column to column, so that in the signed cell each group takes each place in the channel equally often.

With two top plates, each active row has a met5 stripe over its units instead of the plane, 1.6 um from the next (met5.2), so that a stripe covers 3.9 um of a 4 um unit. The stripes of the first name join a 2 um met5 spine left of the array and those of the second a spine right of it, two combs on one layer. Dummy rows have no stripe. Everything that a group adds beyond its own units lies under the shield, so the wiring capacitance from a group to TOP grows with its unit count. Dummy units tie their top plate to their bottom plate through via3 on a longer tab, and their bottom plate to the shield.

The pitch follows capm.11, which keeps a top plate 1.34 um from any other met3. Units stand 1.5 um apart in a column and 2.3 um apart in a row, or wider when a channel holds more than two group lines. The holes keep the 0.28 um that met2.3b asks of wide met2.

A via stack up to met3 on a bus right under the array would come within the 1.2 um that capm.2b_a asks between a bottom plate and other met3, and a cell that composes the array can reach the VSS strip along its top only through a gap between unit columns. With CLEAR set to 1 the buses lie 1 um lower, so that a via stack anywhere along them keeps that distance, and the VSS port is the foot of a 0.6 um met2 leg that runs down from the shield left of the array. A single TOP plane then also reaches 0.4 um below the plates' met4, because a composing cell joins it with a via4 under its lower edge, and the plates are wide met4 (met4.5b asks 0.4 um, and the composition keeps 0.3 um). The capacitor arrays of the integrators are built this way by `layout/capacitors.tcl`, as parts that are not signed on their own. mim_array and dac5 keep the default.

The signed cell mim_array holds 4 x 4 active units in two groups of 8, ABBA over BAAB over BAAB over ABBA, so that both groups have their centroid at the middle, with one ring of dummies (6 x 6 units, 1271.5 um²). It passes drc, lvs and pex, and its LEF is committed.

### Differential arrays

An array whose groups form the two sides of a differential node would couple the sides wherever their lines share a channel. OPTIONS, a dict that is empty for mim_array and dac5, redraws the wiring for that case and keeps the units and their map:

| option | effect |
|---|---|
| sides | two lists of groups. A channel that holds lines of both sides carries a VSS line between them (the side nearer the units alternates from channel to channel), a VSS bus lies between the two sides' buses, and each jumper reaches its own line only |
| right | one item for each column, the groups whose units in that column turn their tab to the right, into the channel of the next column. A channel can then serve one group from both its columns, and each channel is as wide as its lines and holes need |
| ends | 1 ends each line at the last unit it serves, not at the top of the array |
| open | 1 opens the shield under the active bottom plates, whose underside then sees the substrate |
| stripe | the height of each row's met5 stripe with two top plates, from 1.6 um (met5.1, with met5.3's 0.12 um around the via4) up to the 3.4 um that met5.2 leaves at a 3.5 um unit |

With sides and right together, every channel can serve one side. The integrators' arrays turn each side's tabs right in every other column, so channel k serves one side from column k - 1 and column k. With an even number of columns that gives one side a line more, so there the first column turns none, and its channel carries both sides with a VSS line between them. The First stage design notes (Integrators, Layout) give the coupling that this saves and the trials behind it.

The procedure refuses options that are not a dict, an unknown option, sides that do not split the groups in two, ends or open other than 0 and 1, a right list of the wrong length or with an unknown group, right without a ring of dummies, because the channel right of the array lies inside the ring, and a stripe off the grid, out of its range or on an array with one top plate (tests/passive.test). The same suite holds the channels' line order with and without sides, a channel that serves no group and the column spacing.

### Ratio bench

`tclsh bench/ratio/mim_ratio.tcl SCHEMATIC [EXTRACTED]` takes every MiM whose plates are on different nets, checks that they share one top plate net, and groups them by bottom plate. A group's capacitance is the kit's area term, 2 fF/um² x (W + 0.15) x (L + 0.15) at the nominal corner (read from the kit's parameters_cap_nom.spice), summed over its units, plus in the extraction the wiring capacitance between the group and the top plate. The bench prints the largest ratio error as `error_pct`, as the pair bench does, then each group's wiring per unit in fF and their spread in percent of the mean. A second top plate net, a model other than the MiM, a missing size, an unreadable line, an extraction with no wiring to the top plate, a missing file and an unset PDK_ROOT fail.

In `signoff run signoff/primitives.toml` (bench mim_ratio, build/signoff/primitives/spec/mim_ratio/tt/command.log) the signed cell reads:

| group | units | MiM | wiring to TOP | per unit |
|---|---|---|---|---|
| A | 8 | 275.56 fF | 14.3731 fF | 1.79664 fF |
| B | 8 | 275.56 fF | 14.3747 fF | 1.79684 fF |

The ratio error is 0.00055% against the 0.1% row, and the wiring per unit of the two groups differs by 0.011% of its mean. In a trial extraction with the line order fixed (not kept in the repository), group A, whose line sat next to every hole, had about 0.05% more wiring per unit than B, so the DAC array must keep the turn. tests/mim_ratio.test holds cases just past (0.101%) and just inside (0.099%) the row, more wiring on A and on B, and one wide unit checked by hand (0.286246%).

## Transmission gate

`nookcell::switch CELL W L FINGERS RATIO DUMMIES ?RING_WIDTH? ?PMOS_LENGTH?` draws a CMOS transmission gate of nfet_01v8_lvt and pfet_01v8_lvt between A and B, both devices and both rings in one cell. The NMOS row sits in a ptap ring at the bottom, and the PMOS row is turned over in an n-well ring above it, so that the A and B buses of the two rows face each other across a 0.8 um gap between the rings. met3 straps cross the gap, alternately A and B at a 0.8 um pitch, and join the rows through via2 onto met2 buses as tall as a via2 pad. Each row is built from the same pieces as the pair (`row_plan`, `region_stack`, `gate`, `gate_bus`, `dummy_stubs`) by `switch_row`, and `gate_rows` draws the two rows, their straps and their rings for both the switch and the inverter.

| parameter | meaning |
|---|---|
| W | NMOS finger width, 0.42 um or more |
| L | NMOS length, 0.15 um or more |
| FINGERS | fingers of each device, even; both rows have the same count |
| RATIO | PMOS to NMOS width, so the PMOS fingers are RATIO x W wide (0.42 um or more, on the grid) |
| DUMMIES | dummy gates at each end of both rows, at least 1 |
| RING_WIDTH | both rings, 0.5 um unless given |
| PMOS_LENGTH | 0.35 um or more, by default the larger of L and 0.35 um, the shortest pfet_01v8_lvt the kit models |

| port | layer | net |
|---|---|---|
| A, B | met3 (the middle strap of each net) | the switched terminals |
| CK | met1 (NMOS gate bus) | NMOS gates |
| CKB | met1 (PMOS gate bus) | PMOS gates |
| VSS | met1 (ptap ring) | NMOS bulk and dummy gates |
| VDD | met1 (n-well ring) | PMOS bulk and dummy gates |

Sources (the even regions) are A and drains B. The row ends and the dummies' diffusion are on A, so A carries more junction than B (a 2-finger row has four A regions to one B), and B should face the node whose capacitance counts. The dummies' gates run in li to their ring, as in the pair, which ties the NMOS dummies to VSS and the PMOS dummies to VDD. Magic tells an LVT device from a standard one by the channel layer, so the device table in mos.tcl carries a channel layer (nmoslvt, pmoslvt) and the shortest length of each type, and `gate` paints the channel layer over the gate when the table gives one. The pair and the mirror take the LVT types through the same table, though no LVT pair or mirror is signed.

The procedure is named as Tcl's own switch command, which it hides inside the namespace, so the namespace's code calls `::switch`.

A W, L or PMOS width under the kit minimum, a PMOS length under 0.35 um, a ratio that is not a positive number, a PMOS width off the grid, odd fingers, no dummies and a ring under 0.29 um are refused with an error that names the argument (tests/switch.test).

### Signed cells

| cell | NMOS fingers | PMOS fingers | size (um) | area (um²) |
|---|---|---|---|---|
| switch | 4 of 2 x 0.15 | 4 of 4 x 0.35 | 6.78 x 14.23 | 97.33 |
| switch_top | 4 of 0.5 x 0.15 | 4 of 6 x 0.35 | 6.78 x 14.73 | 100.72 |
| switch_series | 8 of 0.6 x 0.15 | 8 of 9.6 x 0.35 | 9.62 x 18.43 | 178.50 |
| switch_input | 2 of 5 x 0.15 | 2 of 10 x 0.35 | 5.36 x 23.23 | 125.18 |
| switch_dac | 2 of 1.5 x 0.15 | 2 of 1.125 x 0.35 | 5.36 x 10.855 | 58.85 |
| switch_reset | 2 of 1.5 x 0.15 | 2 of 1.125 x 0.35 | 5.36 x 10.855 | 58.85 |
| switch_cmfb | 2 of 2 x 0.15 | 2 of 2.5 x 0.35 | 5.36 x 12.73 | 68.90 |
| switch_dac2 | 2 of 3 x 0.15 | 2 of 2.25 x 0.35 | 5.36 x 13.48 | 72.92 |
| switch_dac4 | 4 of 3 x 0.15 | 4 of 2.25 x 0.35 | 6.78 x 13.48 | 92.24 |
| switch_dac8 | 8 of 3 x 0.15 | 8 of 2.25 x 0.35 | 9.62 x 13.48 | 130.88 |
| switch_dac16 | 8 of 6 x 0.15 | 8 of 4.5 x 0.35 | 9.62 x 18.73 | 181.39 |
| switch_dac32 | 16 of 6 x 0.15 | 16 of 4.5 x 0.35 | 15.30 x 18.73 | 288.48 |
| switch_top2 | 2 of 0.5 x 0.15 | 2 of 2 x 0.35 | 5.36 x 10.73 | 58.18 |
| switch_series2 | 4 of 0.6 x 0.15 | 4 of 3 x 0.35 | 6.78 x 11.83 | 81.06 |
| switch_input2 | 2 of 2.5 x 0.15 | 2 of 5 x 0.35 | 5.36 x 15.73 | 84.98 |
| switch_common2 | 2 of 7.5 x 0.15 | 2 of 1.875 x 0.35 | 5.36 x 17.605 | 95.03 |

Every row has one dummy at each end. switch is the primitive at one representative size, and the others are the switches of the integrators, sized in the first-stage design notes (Switches). switch_dac2 to switch_dac32 are the two switches in series on each bit of the DAC, the P2D switch and the code switch, for bits of 1 to 16 units, and the cells ending in 2 are those of the second integrator. All sixteen pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/primitives.toml`, which reports the areas, and the ring check finds their devices enclosed.

A switch's on-resistance is some tens to thousands of ohms, so signoff extracts these cells with wire resistance (`parasitics = "rc"`). Two things in that extraction were seen in `signoff extract` and are not mended:

- Magic's contact resistance (185 Ω a cut on n-diffusion, 585 Ω on p-diffusion) is added to the source and drain resistance that the kit's model already holds, which may count part of it twice. The input switch at 0.3 V reads 130.7 Ω with it and 91.2 Ω from the extraction without wire resistance.
- The junction area of A is split wrongly across the shorted dummies. Against the drawn regions, the extraction with resistance counts FINGERS/2 + 1.5 of the FINGERS/2 + 3 A regions, and the extraction without resistance counts 1.6 to 3.3 times the drawn area (switch_series and switch_input). B is counted exactly in both.

## Inverter

`nookcell::inverter CELL W L FINGERS RATIO DUMMIES ?RING_WIDTH?` draws a CMOS inverter of nfet_01v8 and pfet_01v8 from IN to OUT in the rows of the transmission gate: the NMOS in a ptap ring at the bottom and the PMOS turned over in an n-well ring above it, each with FINGERS fingers, W x L for the NMOS and RATIO W x L for the PMOS. The drains are joined by met3 straps across the gap. The sources and the dummies' diffusion run in met1 straight into their own ring, and the dummies' gates run in li to it, so the NMOS dummies sit on VSS and the PMOS dummies on VDD. A met3 riser over the left dummy gates joins the two gate buses through via1 and via2.

| port | layer | net |
|---|---|---|
| IN | met3 (riser) | both gate buses |
| OUT | met3 (middle strap) | drains |
| VSS | met1 (ptap ring) | NMOS sources, bulk and dummies |
| VDD | met1 (n-well ring) | PMOS sources, bulk and dummies |

The arguments are checked as the switch's are, with the PMOS as long as the NMOS and 0.15 um the shortest of both (tests/inverter.test). The signed cell inverter has 8 fingers of 2 x 0.15 um in the NMOS and of 4 x 0.15 um in the PMOS, one dummy at each end, and is 9.05 x 14.23 um (129.91 um²). It drives the complements of the DAC code and of RST in the integrators. It passes drc, lvs, pex, lef and rebuilt in `signoff run signoff/primitives.toml` and the ring check.

## Diode-connected MOS

`nookcell::diode CELL TYPE W L FINGERS DUMMIES ?RING_WIDTH?` draws a diode-connected nfet_01v8 (TYPE `nmos`) or pfet_01v8 (`pmos`) for the OTAs' local cascode bias, where a current sink feeds a PMOS diode whose gate and drain are the cascodes' gate. It is one row of the transmission gate's kind, drawn by `switch_row`: FINGERS fingers of W x L with DUMMIES dummies at each end, in a ptap ring (VSS) for nmos or an n-well ring (VDD) for pmos, 0.5 um wide unless given. The sources and the dummies' diffusion run in met1 straight into the ring, as the inverter's do, and the dummies' gates run in li to it. Each drain runs down in met1 into the gate bus, which makes the diode connection, and a met2 bus over the drains carries a met3 bus through a via2 on every drain. The met3 bus is the port D, at least 0.65 um long for met3.6.

| port | layer | net |
|---|---|---|
| D | met3 (bus over the drains) | gates and drains |
| VSS | met1 (ptap ring) | nmos sources, bulk and dummies |
| VDD | met1 (n-well ring) | pmos sources, bulk and dummies |

D is a met3 port like the drain risers of the two-row pair, and the ring port is met1 like every other ring's, so `nookcell::compose` joins both as it joins the OTA's parts. We composed diode_p and diode_n on one D track once outside the build, and the result passed drc and lvs.

FINGERS may be odd. The regions alternate source and drain from the left, so with an odd count the last drain shares its region with the right-hand dummy, and with one finger the row is dummy, source, gate, drain, dummy. The drain therefore never lies at the end of the diffusion, but that dummy stands between D and the rail and is not shorted, so LVS counts it and the netlist lists it as XDUMMYDRAIN. With an even count the row ends on a source and every dummy is shorted.

A TYPE other than nmos or pmos (the LVT types too), W under 0.42 um, L under 0.15 um, fingers that are not a whole number of at least 1, dummies that are not a whole number of at least 1, a ring under 0.29 um and any size off the grid are refused with an error that names the argument (tests/diode.test). The pair, the mirror and the gates of two rows still take even fingers only; `mos_arguments` lifts that rule for the diode alone.

### Signed cells

| cell | type | fingers | dummy gates | size (um) | area (um²) |
|---|---|---|---|---|---|
| diode_p | pmos | 1 of 1 x 0.5 | 2 | 5.10 x 4.985 | 25.42 |
| diode_n | nmos | 1 of 1 x 1.0 | 2 | 6.24 x 4.625 | 31.64 |

The sizes are those of the cells' LEF, and the areas those that `signoff run signoff/primitives.toml` reports from the GDS. The GDS of diode_n carries the p+ implant 0.125 um beyond its ptap ring, so its area is that of 6.49 x 4.875 um, and the n-well of diode_p already reaches past its ring's implant. diode_p is the size of the cascode bias, and diode_n exercises the NMOS branch. Both pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/primitives.toml` and the ring check.

## Antenna diode

`nookcell::antenna_diode CELL ?SIDE? ?RING_WIDTH?` draws an n+ diffusion diode (sky130_fd_pr__diode_pw2nd_05v5) of SIDE x SIDE um, 0.84 um unless given, with its contacts, li and met1 over it, in a ptap ring 0.45 um away. A side under 0.45 um or off the grid is refused (tests/diode.test).

| port | layer | net |
|---|---|---|
| A | met1 (over the diode) | cathode, the protected net |
| VSS | met1 (ptap ring) | anode |

integrator1 takes one on P1 (XANT) at the right end of its last row. P1 reaches its gates in the CMFB's and the top plates' switches through met4 links that run the height of the cell, and without the diode Magic's antenna check read 418.5 for P1 on metal4 in integrator1 and 406.0 in stage1, against 400. With it both cells pass. The diode adds its junction, about 2 fF for 0.71 um² and 3.36 um of edge, to a net that an ideal source drives in every bench. The ring check counts an ndiode as a device that needs a ptap ring.

| cell | side | size (um) |
|---|---|---|
| antenna_diode | 0.84 um | 2.99 x 2.99 |

## Composing cells

`nookcell::compose CELL PARTS CONNECTIONS PORTS ?SETTINGS?` (layout/nookcell/compose.tcl) places finished cells left to right, 1.5 um apart (nwell.2a asks 1.27 um between wells) with their lower edges on one line, and joins their pins. Every generator records its pins, so a connection names a part and a pin, and each net gets a met3 track under the parts. A pin drops to its track in met4 from a via stack at a column of its own, 0.7 um from every other, and the narrowest pins choose their columns first. A pin taller than 1 um is reached near its top, which on a cascode mirror's IN strap lies above the cascode row, clear of the met3 in the channel. The parts built in the same script keep all their wiring below met3 except the mirrors' channel buses, so the drops cross them freely. PORTS names the nets that become ports on their tracks. The parts are saved as .mag files beside the cell and placed as instances. A part is a cell, or a pair {instance cell} where one cell is placed more than once. The integrators are built this way, and the bias cell and both OTAs place their parts at points (see Parts at points and channels).

A block script reads its parts through procedures, never through the variables of the namespace: `nookcell::pin_box CELL PIN` gives a pin's box and `nookcell::cell_box CELL` a cell's box, both in grid steps, `nookcell::units` turns um into grid steps and `nookcell::to_um` turns them back. Each block script keeps its own procedures in a namespace named after it (`ota::build`, `integrator::build`, `stage1::turned`).

A part built by an earlier script, such as cgm_bias inside the OTAs, is read with `nookcell::load_part`, which takes its ports from the .mag and its metal and MiM top plates from the .mag and those of its subcells. The joins on such a part keep clear of its shapes:

- A met4 drop keeps 0.3 um from any met4 of the part that reaches down to the drop's height, and the column pitch from the middle of every met4 shape, as from an earlier drop.
- The met3 pad on a met1 or met2 pin keeps 0.3 um from met3 and 1.34 um from a MiM top plate, because capm.2b_a keeps other met3 1.2 um from a bottom plate, which is taken as the top plate grown by 0.14 um.
- A pin on met5, the spine or the plane of a MiM array, is joined by a via4 under its lower edge in a met5 tab 1.6 um wide (met5.1), with the top of the via's met4 at the pin's edge.

Where no column along a pin is free, two more are tried. A met3 pin on which a drop of the part itself ends, such as an OTA input, whose track holds one member, takes its column on that drop and continues it downwards. A met1 or met2 pin, such as a DAC bus of one line or the gate bus of a two-finger switch, is lengthened at its own height by up to 1 um to a free column, as long as the lengthening keeps 0.28 um from every other shape on its layer.

A part may also be given as {instance cell placing}, where placing sets `mirror 1` to place the part mirrored left to right and `space` to leave that many um free before it, over the part gap. A mirrored part takes, of two columns as near the middle of a pin, the one on the right, so that its columns are the mirror image of its twin's. With `below 1` the part stands in a second row under the tracks, turned upside down so that the edge it was drawn with at the bottom faces them, 1 um under the last track, and its pins rise to the tracks in met4. `mirror` then turns it by 180 degrees, and `space` counts along that row from the cell's left edge. A turned part is reached where it would be reached upright, and a met3 pin on which its own drop ends from below is continued upwards. stage1 places integrator2 this way under integrator1, so that their channels face each other.

A connection may carry a third element, a dict of options for its track:

| option | effect |
|---|---|
| span | the track also reaches over the tracks of the nets listed, on its own side, so that the two tracks of a differential pair are as long |
| clear | um that the drops of other nets keep from this net's drops where their pins allow, cut by 0.1 um at a time down to the column pitch (two nets that both ask for one keep only the pitch) |
| at | um from the cell's origin in x nearest which the columns of the track's pins are taken, on each pin that reaches over it, in place of the pin's middle; each track of a net keeps its own |
| straight | 1 takes the columns of the net's wider pins at the column of its narrowest pin, or as near it as they can, so that a drop and a riser of the net meet in one line over a track of the shortest length. The narrowest pin looks first about the middle of the x range that all the net's pins share |
| twin | the other side of a pair, whose pin on each part this net's drops reach past their own pin where the twin's lies farther from the tracks, so that the drops of the two sides are as long |
| end | `lower` reaches the net's tall pins at their lower end, nearest the channel |
| depth | a net whose track the drops reach, past their own, so that the drops of both sides are as long |
| side | `upper` lays the track above the parts, 3 um over the tallest, and joins its pins from their upper ends, a met5 pin through a via4 above its upper edge |
| channel | a channel of SETTINGS to lay the track in |
| link | for a track above the parts, {part before} or {part after}, the side of the part where a met4 riser joins the track to its net's track below the parts, as near the part as the pitch allows. For any track, `auto`, {at X} or {near X} joins it by a met4 column to the net's nearest other track with pins, at a free column the engine finds, at X um or at the free column nearest X |
| to | the side or channel whose track of the net a link joins, in place of the nearest |
| share | 1 lets a join take the column of another join of its net, so that facing pins of one net at one x meet in one column across the channel |
| reach | um from the cell's origin in x that the track reaches to, past its columns, so that a port on it can be joined beyond them |

A net listed again with no pins and a span is a shield, a track of that net over exactly the tracks it names and 1.5 um past their ends. A met4 column at each end ties it to the nearest other track of its net, which is lengthened where it falls short, and keeps the clearances that other nets' drops ask for, so that it screens no drop on one side of a pair only.

### Parts at points and channels

For a floorplan, a block script places its parts at chosen points. A placing may give `at {X Y}`, the um from the cell's origin to the lower-left corner of the part's box, and the part then stands there instead of in the row. `mirror 1` mirrors it left to right, `flip 1` turns it upside down, and both together turn it by 180 degrees, the box staying where the point puts it. Parts with no point keep the row, so one cell may hold both.

Channels are declared in SETTINGS as `channels {NAME {at Y stack down} ...}`. The first track of a channel lies at Y um, and the tracks that connections put in it with `channel NAME` follow it in their order, 0.8 um apart, downwards or, with `stack up`, upwards. With `stack none` every track of the channel lies at Y, so that the tracks of several nets can share one level side by side, and compose refuses them where two would meet. With `exact 1` in SETTINGS a column's height is counted from the met4 of its vias instead of from a met3 pad, so that a drop from above and a riser from below of two nets on neighbouring tracks can share an x. The channel under the row and the tracks above the parts work as described above. A net may have tracks with pins in several channels, each one a connection of its own, and `link auto` or `link {at X}` on one of them joins it to the net's nearest other track with pins. The engine takes the free column nearest the middle between the two tracks' columns, within 20 um, and a chosen X must be free. `link {near X}` takes the free column nearest X within 20 um. Where a net has tracks in three channels or more, `to NAME` names the track that a link joins, because the nearest may be the one that links back. The port lies on the net's first track that is not above the parts.

A connection with no pins and a link at or near X is a feed: a track that carries only its link, so that a port can lie in a channel that holds no pin of its net. ota and ota2 bring their outputs and CMFB to the ports' channel under their parts this way, because the integrators reach every port of the OTA from below.

A pin joins its track downwards when the track lies below the middle of the pin, and upwards when it lies above. On an upright part a rising join is reached as under a track above the parts, near the pin's upper end, and on a part turned upside down a pin is reached where it would be reached upright. With `straight`, two facing pins of neighbouring parts are joined point to point, both columns at one x over a track 0.8 um long.

Every part's shapes are read from its .mag in build/mag, so a script must save its parts before it composes them. A column keeps 0.3 um from the met4 and the MiM top plates of every part it passes over, and its met3 pad keeps 0.3 um from their met3 and 1.34 um from their plates, as on its own part. Two columns keep the column pitch only where their heights come within 0.3 um, and may otherwise share an x. A cell with no part at a point and no channel keeps every column over its whole height, so the row cells keep the columns they were signed with.

compose refuses, with the names of what collided:

- a part placed over another part (boxes that only touch are accepted),
- a track within 0.3 um of a part's met3 or within 1.34 um of a MiM top plate, so a channel must be declared with room for its tracks,
- tracks of two nets within 0.3 um of each other, such as two channels declared at one height,
- a join or a link that finds no free column, naming the net, the part and the pin.

### Joins from netlists

`nookcell::netlist_joins FOLDER CELL FIRST` reads the subcircuit CELL from FOLDER/CELL.spice and the ports of each instance's cell from that cell's own netlist, and returns the parts, the connections and the ports with their use, as compose takes them. The nets in FIRST get the tracks nearest the parts. An item of FIRST may be {net options}, and the options go with the net's connection. A net listed again gets a second track: with `parts` in its options it takes the net's pins on those instances, and otherwise it is a shield. `layout/integrator.tcl` builds integrator1 and integrator2 this way from netlist/, so their wiring is the reference netlists' own. tests/compose.test holds the keepouts and the column choice, the search about a target, the clearances, the extent and levels of tracks and shields, the shield ties, the placing of mirrored and turned parts, the height at which a join reaches a pin, the reading of saved parts and of netlists, the channels, the levels, the links, the feeds and the columns over other parts of the floorplans, and the refusals of each. Small cells composed in one run of Magic (tests/cases/compose_cells.tcl) check parts at points, mirrored and turned, a straight join across a channel, a net linked between two channels, a feed holding a port, two nets' tracks on one level, and each refusal.

## Port match for cells with no device

`tclsh check/port_match.tcl CELL LAYOUT.mag SCHEMATIC.spice` extracts the layout with Magic (`ext2spice lvs`) and runs netgen with the kit's setup against the hand-written netlist. With no device on either side netgen reports "Cell pin lists are equivalent" even for a renamed or missing pin, so the script ignores that line. It fails unless both circuits hold no device, their net and pin counts agree, and every row of netgen's pin table pairs the same name. A missing file, a netlist netgen cannot read and a report without its summaries or pin table fail too. tests/port_match.test runs it on the six rings and on a renamed, a missing and an extra port, a garbled netlist and the wrong layout.

## Ring check

`tclsh check/ring.tcl FILE.mag ...` reads flat Magic layouts and fails any MOS device, pnp, resistor body or n+ diode that is not enclosed by a closed loop of the right tap: ptap for NMOS, the xhigh_po and n-diffusion resistors and the diode, n-tap for PMOS and the pnp. A pnp is taken to be its emitter, the p-diffusion inside the nbase marker, because the marker also covers the base contact ring. Tap pieces that meet only at a corner do not close a loop, and a gap of one grid step opens it. Each device that fails is named with its position and one of `wrong ring kind`, `missing ring`, `open ring` or `outside ring`. A cell with no device, an unreadable or garbled file, a hierarchical file and a technology other than sky130A fail too. The last line counts the cells checked and failed.

`make ringcheck` runs it on the flat copies of the cells listed in the Makefile's RING_CHECK_CELLS (the pairs, mirrors, resistors, pnps, switches, the inverter, the diodes, the bias cell, the OTAs, the integrators and the first stage), and `make check` calls it. An n-diffusion resistor body (ndiffres) needs a ptap ring like the xhigh_po body. tests/ring.test runs the check on the small layouts in tests/cases/.

Two planted faults guard the rings of the pair. tests/faults/ring_spacing_cut.patch cuts the space from ring to diffusion to 0.20 um, under the 0.27 um of diff/tap.3, and signoff's drc must fail. tests/faults/ring_deleted.patch drops the `enclose` call for centroid_pair, and `make ringcheck` must print `missing ring`. signoff plants both in a copy on every run, and both were caught in the last run.

The check reads tap shape only. It does not look at wells, contacts or ring width, and it decides `open ring` against `outside ring` for the whole cell, so a device whose own ring is open reads `outside ring` where another closed ring exists. A pnp whose base ring is open inside its closed collector ring reads `wrong ring kind`. Non-Manhattan shapes (`tri` lines) are refused as unreadable.

## Antenna check

signoff runs the kit's DRC without the antenna rules, so `make check` runs Magic's `antennacheck` on the seven block cells (cgm_bias, ota, ota2, dac5, integrator1, integrator2 and stage1) and fails on any violation. The rules are the `antenna` lines of the sky130A Magic technology: the partial model, sidewall area against gate area, with a ratio of 400 for met1 to met5 and 75 for li, raised by Magic when the net reaches diffusion. Magic scales each layer's area by its own ratio and reports the sum against the largest, so a li violation reads against 400 too.

`tclsh check/antenna.tcl FILE.mag ...` copies each flat layout into build/antenna/CELL/ and runs Magic there with check/antenna_magic.tcl. The copy keeps Magic from reading a stale .ext file that lies next to the layout. The script extracts the cell (`extract no all`, `extract all`) and runs `antennacheck debug` and `antennacheck` once for each plane from metal5 down to li, erasing the next metal above before each pass. A single pass is not enough, because Magic's check of a plane follows a stacked via past that plane: tests/cases/antenna_stacked.mag holds a 100 um met2 wire on a 0.15 x 0.42 um gate that reaches diffusion only through met3 over a via1/via2 stack, and one pass of `antennacheck` finds nothing, while the met2 pass here finds a ratio of 1155 against 400. Erasing a metal turns the vias under it into the metal below, so no hole is cut in the plane. A violation of a plane counts from the pass with that plane on top, and a violation of its vias from the pass with the plane above on top.

Magic prints the gate of each violation but not its net, so the script reads the gate rectangles back from its own log and names each net with `getnode` on the layout as read. The driver prints a line for each violation with its net, plane, ratio, limit and gate position, worst first by ratio over limit, and then the worst net. A crash, a time-out (30 minutes a cell), a cell that Magic did not read, a plane that was not checked, a cell with no device and any line of Magic's output that the parser does not know fail the cell. A cell whose devices are all capacitors (dac5) has no gate to check and passes. The last line counts the cells checked and failed.

`make antenna` with the check of commit 66ad409, on the layouts built from commit 045b6fc, found no violation:

| cell | MOS devices | violations | time (s) |
|---|---|---|---|
| cgm_bias | 96 | 0 | 11.5 |
| ota | 429 | 0 | 18.1 |
| ota2 | 283 | 0 | 14.1 |
| dac5 | 0 of 100 devices | 0 | 0.7 |
| integrator1 | 1501 | 0 | 45.5 |
| integrator2 | 471 | 0 | 23.1 |
| stage1 | 1972 | 0 | 77.7 |

The run took 3 min 11 s in all on the shared 8-core machine (load average about 8). tests/antenna.test reads captured outputs of Magic in tests/cases/ (a clean cell, one violation, two in either order, a diffusion-tied net whose limit Magic raises to 2633.64, ratios just above and below 400, the stacked via, a missing cell and refused outputs) and runs Magic live on the small layouts there.

The check follows the kit's Magic rules as they are. The via ratios come from the pass in which the metal above the vias is present, so a path to diffusion through that metal can hide a via violation. We have not built a case of it.

## Resistor temperature correction

ngspice does not apply tc1 and tc2 to the body of the kit's res_xhigh_po, because the body is a resistor whose value is an expression of v(t1,t2). The two heads have constant values, and ngspice scales them itself. Left alone, a segment moves by about 0.2% between -40 and 125 C, where the kit's coefficients move it by +17% and -22%.

`bench::scale_resistors TEXT TEMPERATURE ?RS?` in bench/common.tcl puts the body coefficients back before ngspice runs. The body resistance is proportional to leff = l - 0.0592 um, so the procedure rewrites the l of every res_xhigh_po instance as

    l' = 0.0592 + f (l - 0.0592)
    f  = 1 + tc1 (T - 25) + tc2 (T - 25)²

with the kit's body coefficients, tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6. rs is the sheet resistance of the run's corner in Ω/sq (sw_sky130_fd_pr__res_xhigh_po_rs). The procedure does not read the corner, so the bench must pass its rs:

| corner files | rs (Ω/sq) | tc1 (1/K) |
|---|---|---|
| tt, parameters_res_nom (the default) | 2000 | -2.47e-3 |
| parameters_res_high | 2300 | -2.62e-3 |
| parameters_res_low | 1700 | -2.32e-3 |

The command line, bench/resistor_tc.tcl, writes the scaled copy of a file:

```
tclsh bench/resistor_tc.tcl IN.spice OUT.spice TEMPERATURE [RS]
```

It exits with 1 and a message on a refusal or a missing file, with 2 on wrong arguments and with 3 on an internal error.

A bench that simulates a bias runs the procedure once for each temperature on its deck and on every netlist it includes that holds res_xhigh_po, because the procedure reads only the text it is given and does not follow `.include` or `.lib`. ngspice then runs the scaled copy at that temperature. A scaled netlist is right at one temperature only, so a temperature sweep over it (`dc temp`, or a loop over `option temp`) is wrong everywhere else.

### What is rewritten

An instance is an X line, with its `+` continuation lines, whose model is sky130_fd_pr__res_xhigh_po or one of the fixed-width cells (_0p35, _0p69, _1p41, _2p85, _5p73), in upper or lower case and with its parameters in any order. Only the value of l changes, written with eight significant digits. Every other byte stays as it was, including line ends and inline comments after `;` or `$`. Comment lines between continuation lines are skipped as ngspice skips them, and the lines of a `.control` block are left alone. At 25 C the text comes back unchanged. The first line is read like any other, so a title that starts with x and names the model is taken for an instance.

A bare decimal number is a length in um, as the kit reads it (4.76, 476e-2). A number with a SPICE scale suffix is a length in metres (4.76u, 2360n) and keeps its suffix when scaled. The kit's subcircuit reads l in um and ngspice fails on l=4.76u with it, so the suffixed form is accepted only to keep such a netlist consistent. A netlist that mixes the two forms is refused, because a bare 4.76 and a 4.76u differ by a factor of 10⁶.

These are refused with a message that gives the line number (the first line of a continued statement) and the statement:

| refused | example |
|---|---|
| other than three nodes | `XR1 a vss sky130_fd_pr__res_xhigh_po l=4.76` |
| model not the last word before the parameters | `XR1 a b sky130_fd_pr__res_xhigh_po vss l=4.76` |
| a parameter with no value | `l=`, `l= mult=1` |
| no l, or l given twice | |
| l that is not a decimal number, expressions included | `l=long`, `l={length_res}` |
| l not longer than 0.0592 um | `l=0`, `l=-4.76`, `l=0.05` |
| bare and suffixed lengths in one netlist | |
| a temperature or rs that is not a decimal number, rs not positive | `hot`, `25C`, `NaN` |

A bench whose l comes from a `.param` must therefore write the number out before it calls the procedure. tests/resistor_tc.test holds 36 cases, among them the hand figures at -40 and 125 C (l = 4.76 becomes 5.568338 and 3.725824 um) and with rs of 2300 and 1700.

### Limits

Scaling l moves everything else in the subcircuit that depends on l. For the segment below:

- The end capacitance to substrate (sky130_fd_pr__model__parasitic__cap_p2ps, half at each end) is drawn over l + 2.08 um, so it changes by (f - 1) leff / (l + 2.08). It is 0.460 fF in all at tt, 0.514 fF (+11.8%) when scaled for -40 C and 0.390 fF (-15.1%) when scaled for 125 C.
- The voltage factor of the body uses Efac = (1 + bp22/w + bp23 min(0.2, leff - 0.5) ln(leff/w)) / leff, which comes out 12.9% low at -40 C and 23.9% high at 125 C. The voltage term is small, so at the same voltage across the body the resistance is off by less than 0.04% at 0.5 V and by +0.07% (-40 C) or -0.15% (125 C) at 1 V.
- The mismatch term divides by sqrt(w l mult), so with MC_MM_SWITCH set its sigma goes as 1/sqrt(f), 7.6% small at -40 C and 13.2% large at 125 C.

### Segment over temperature

`make resistor-tc` runs bench/resistor_tc/segment.spice at tt, once as written and once scaled for each temperature, and writes build/resistor_tc/figures. The segment is w = 0.69 um, l = 4.76 um, about 15 kΩ like the plan's bias resistor. 1 uA flows into r0 with r1 and sub grounded, which keeps the voltage term under 1 ppm.

| temperature | f | ngspice, unscaled | ngspice, scaled | by hand, body f and heads | by hand, R(25) f |
|---|---|---|---|---|---|
| -40 C | 1.17196 | 15008.2 Ω | 17558.2 Ω | 17558.2 Ω | 17594.8 Ω |
| 27 C | 0.99507 | 15013.0 Ω | 14939.9 Ω | 14939.9 Ω | 14939.2 Ω |
| 125 C | 0.78000 | 14981.3 Ω | 11718.9 Ω | 11718.9 Ω | 11710.3 Ω |

The hand figures come from the kit's equations at tt, with weff = 0.69 - 0.056 = 0.634 um. The body is 2000 x 4.7008 / 0.634 = 14829.02 Ω and each head 188.2 / (0.634 + 1.41) = 92.07 Ω, so R(25) = 15013.17 Ω. The heads keep their own coefficients (model reshead, tc1 = -4.3e-4, tc2 = -1.3e-5), which ngspice applies, so the column for body and heads is 14829.02 f + 184.15 fhead with fhead = 1 - 4.3e-4 (T - 25) - 1.3e-5 (T - 25)². The scaled runs agree with it to 0.01 Ω. R(25) f treats the heads like the body, so it is 0.21% high at -40 C and 0.07% low at 125 C. The unscaled runs move only with the heads. The deck also holds the same segment as sky130_fd_pr__res_xhigh_po_0p69 with l on a continuation line, and it reads the same to all eight printed digits.

### The extracted bias resistor

The same target runs the procedure on the extracted xhigh_resistor cell (build/extracted/xhigh_resistor.spice, two segments of l = 2.36 um as Magic writes them) and simulates it with bench/resistor_tc/cell.spice, which shows the procedure at work on a netlist from `signoff extract`. The figures are in build/resistor_tc/cell_figures.

| temperature | ngspice, unscaled | ngspice, scaled |
|---|---|---|
| -40 C | 14874.4 Ω | 17370.5 Ω |
| 27 C | 14884.0 Ω | 14812.4 Ω |
| 125 C | 14820.6 Ω | 11627.1 Ω |
