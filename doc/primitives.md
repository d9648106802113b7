# Layout primitives

Every procedure lives in the namespace `nookcell`, runs inside Magic with the sky130A technology and takes its sizes in um on the 0.005 um grid. A size off the grid is refused, not rounded. `layout/build.tcl` sources `layout/nookcell.tcl`, runs one build script and exits non-zero on any Tcl error, and `nookcell::write` saves the cell, its GDS, its LEF and a flat copy for the ring check into build/.

## Guard rings

`nookcell::guard_ring CELL TYPE WIDTH HEIGHT RING_WIDTH ?PORT?` writes a ring on its own, and `nookcell::draw_ring` draws the same ring into the cell being built, around an interior whose lower-left corner is given. TYPE is `ptap` (for NMOS) or `nwell` (for PMOS and the pnp). WIDTH and HEIGHT are the clear interior inside the tap.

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

Anything under these limits, a negative size, a size that is not a number and a type other than ptap or nwell is refused with an error that names the argument (tests/guard_ring.test).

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

`nookcell::centroid_pair CELL TYPE W L FINGERS MULTIPLIER DUMMIES PATTERN ?RING_WIDTH?` draws two matched devices, A and B, and returns the plan of their guard ring. The build script then calls `nookcell::enclose CELL PLAN`, which draws the ring with `draw_ring` (ptap for nmos, n-well for pmos, 0.5 um wide unless given) and puts the bulk port on its met1. TYPE is `nmos` (nfet_01v8) or `pmos` (pfet_01v8).

| parameter | meaning |
|---|---|
| W | finger width, 0.42 um or more |
| L | gate length, 0.15 um or more |
| FINGERS | fingers of one unit, even; a unit has its drains inside and a source at each end |
| MULTIPLIER | repeats of the pattern along a row |
| DUMMIES | dummy gates at each end of every row, at least 1 |
| PATTERN | `ABBA` (one row) or `ABBA/BAAB` (two rows) |

Each device gets FINGERS x 2 x MULTIPLIER fingers in every row. A row is one continuous diffusion, so neighbouring units share a source. The dummies share the outer source region, all their diffusion ties to S, and their gates run in li to the ring, which holds them off.

In two rows the second row is mirrored and its labels swapped. The channel between the rows holds four gate buses (li and met1, with mcon all along). Row 1 reaches GA on the near bus and GB on the far one, and row 2 the other way round, so each device has half its gates on a short poly run and half on a long one. Drains and sources go up from row 1 to met2 buses in the order DA, DB, S, and down from row 2 in the order DB, DA, S. Met3 risers at both ends join the upper and lower buses, with DA outermost on the left and DB outermost on the right. A met2 jumper joins the two GA buses at the left end and one joins the GB buses at the right.

| port | layer | net |
|---|---|---|
| DA, DB | met3 (left risers) | drains |
| GA, GB | met2 (jumpers) | gates |
| S | met3 (left riser) | common source and dummy diffusion |
| VSS or VDD | met1 (ring) | bulk and dummy gates |

One row (`ABBA`) has no risers, its ports are the met2 buses and the met1 gate buses, and every A gate and drain sits on the nearer bus. That row is not symmetric in its wiring (see below).

### Signed cells

| cell | type | W x L (um) | fingers per device | pattern | dummy gates | area (um²) |
|---|---|---|---|---|---|---|
| centroid_pair | nmos | 5 x 0.5 | 8 (40 um) | ABBA/BAAB | 4 | 200.05 |
| centroid_pair_p | pmos | 3 x 0.5 | 8 (24 um) | ABBA, twice along | 2 | 145.53 |

centroid_pair is sized like the OTA input pair of the plan. At 80 uA a side it runs at 1 uA per square, near weak inversion. Both cells pass drc, lvs, pex, lef and rebuilt in `signoff run signoff/primitives.toml`, which also reports the areas, and both pass the ring check.

The wiring capacitance that Magic extracts (`signoff extract signoff/primitives.toml centroid_pair centroid_pair_p`, build/extracted/) shows the symmetry. In the two-row cell every coupling of DA equals that of DB to all six digits that Magic prints. In the one-row cell they differ, most in the gate-to-bulk coupling, where B has 1.56 times that of A.

| coupling (fF) | centroid_pair, A | centroid_pair, B | centroid_pair_p, A | centroid_pair_p, B |
|---|---|---|---|---|
| drain to S | 7.649 | 7.649 | 2.963 | 3.662 |
| drain to own gate | 1.550 | 1.550 | 1.091 | 0.848 |
| drain to bulk | 2.007 | 2.007 | 0.471 | 0.487 |
| gate to S | 2.043 | 2.043 | 1.140 | 0.848 |
| gate to bulk | 1.908 | 1.908 | 1.801 | 2.814 |

### Ratio bench

`tclsh bench/ratio/pair_ratio.tcl SCHEMATIC [EXTRACTED]` reads both netlists (the extracted one from SIGNOFF_NETLIST when it is not given) and groups the MOS devices by model, gate, drain and source (in either order) and bulk. A group's size is the sum of W x nf x m / L. The bench prints, as `error_pct`, the largest error of the ratio between any two groups in the extraction against the same ratio in the schematic, both ways round, so a dummy group counts too. Parasitic C and R lines are skipped. A second subcircuit, a group that one side lacks, a model that is not a kit MOS, a parameter with no value, an unreadable line, a missing `.ends` and a missing file fail with a message and a non-zero exit.

signoff runs it as the command bench pair_ratio on centroid_pair, and as mirror_ratio, a row of our own with the same 0.1% bound, on cascode_mirror. Both read 0% in `signoff run signoff/primitives.toml`, as drawn fingers of one size should. tests/pair_ratio.test holds cases just past (0.101%) and just inside (0.099%) the bound, a larger A and a larger B, and a short finger checked by hand: one of eight B fingers with L = 0.505 um gives B = 7 x 5/0.5 + 5/0.505 = 79.90099, so A/B is 0.123916% high, which the bench prints.

## Cascode mirror

`nookcell::cascode_mirror CELL TYPE W L FINGERS MULTIPLIER DUMMIES RATIO ?RING_WIDTH?` draws a cascoded mirror of ratio 1:RATIO and returns its ring plan for `enclose`. The lower devices M1 (input) and M2 (output) sit in the bottom row and their cascodes C1 and C2 right above them. IN drives the lower gates, so with VC biased about one saturation voltage above a gate-source voltage the mirror is the wide-swing kind that the OTA sinks use.

A row holds MULTIPLIER input units and RATIO x MULTIPLIER output units, the input units spread evenly and symmetric about the middle where the counts allow (a 1:3 mirror with one input unit is half a unit off centre). Every unit is a diffusion island of its own, because neighbouring cascodes of M1 and M2 have different sources. The dummies are one island at each end of both rows, all terminals on the bulk. Each lower unit's drain joins its cascode's source through a met2 jumper across the channel, and a met3 bus in the channel joins the jumpers of one device. The lower sources run in met1 straight into the ring.

| port | layer | net |
|---|---|---|
| IN | met2 | input drain and lower gates |
| OUT | met2 | output drain |
| VC | met1 | cascode gates |
| VSS or VDD | met1 (ring) | sources, bulk and dummies |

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

## Port match for cells with no device

`tclsh check/port_match.tcl CELL LAYOUT.mag SCHEMATIC.spice` extracts the layout with Magic (`ext2spice lvs`) and runs netgen with the kit's setup against the hand-written netlist. With no device on either side netgen reports "Cell pin lists are equivalent" even for a renamed or missing pin, so the script ignores that line. It fails unless both circuits hold no device, their net and pin counts agree, and every row of netgen's pin table pairs the same name. A missing file, a netlist netgen cannot read and a report without its summaries or pin table fail too. tests/port_match.test runs it on the six rings and on a renamed, a missing and an extra port, a garbled netlist and the wrong layout.

## Ring check

`tclsh check/ring.tcl FILE.mag ...` reads flat Magic layouts and fails any MOS device or pnp that is not enclosed by a closed loop of the right tap: ptap for NMOS, n-tap for PMOS and the pnp. A pnp is taken to be its emitter, the p-diffusion inside the nbase marker, because the marker also covers the base contact ring. Tap pieces that meet only at a corner do not close a loop, and a gap of one grid step opens it. Each device that fails is named with its position and one of `wrong ring kind`, `missing ring`, `open ring` or `outside ring`. A cell with no device, an unreadable or garbled file, a hierarchical file and a technology other than sky130A fail too. The last line counts the cells checked and failed.

`make ringcheck` runs it on the flat copies of the cells listed in the Makefile's RING_CHECK_CELLS (the two pairs and the two mirrors), and `make check` calls it. tests/ring.test runs the check on the small layouts in tests/cases/.

Two planted faults guard the rings of the pair. tests/faults/ring_spacing_cut.patch cuts the space from ring to diffusion to 0.20 um, under the 0.27 um of diff/tap.3, and signoff's drc must fail. tests/faults/ring_deleted.patch drops the `enclose` call for centroid_pair, and `make ringcheck` must print `missing ring`. signoff plants both in a copy on every run, and both were caught in the last run.

The check reads tap shape only. It does not look at wells, contacts or ring width, and it decides `open ring` against `outside ring` for the whole cell, so a device whose own ring is open reads `outside ring` where another closed ring exists. A pnp whose base ring is open inside its closed collector ring reads `wrong ring kind`. Non-Manhattan shapes (`tri` lines) are refused as unreadable.
