# nookcell

nookcell is a Magic Tcl library of SKY130 layout primitives for switched-capacitor and bias circuits: guard rings, a common-centroid pair, a cascoded mirror, a MiM unit array, an xhigh_po resistor segment and a ringed pnp. We prove the library on a real block, the first stage of the 'Proposed I' 2-2 cascade sigma-delta modulator (unity STF, digital adder inside the first-stage loop) with its folded-cascode OTA, two SC integrators, 5-bit binary MiM DAC and constant-gm bias.

Every cell is generated from Tcl by make, checked by `signoff`, and characterised after parasitic extraction. No layout, GDS or extraction output is committed. Each cell has a hand-written netlist in `netlist/` and a LEF written by Magic in `lef/`.

## Use

```
make          # every layout, GDS, LEF and flat copy into build/
make check    # tcltest and pytest suites, ring check, antenna check, signoff run on both configurations, then signoff/pending
```

`make lef` copies the LEF just built over the committed views, `make ringcheck` runs the ring check on the cells that hold devices, and `make antenna` runs Magic's antenna check on the seven block cells, plane by plane (about 3 minutes). `make probe` runs the short ngspice probes behind the first-stage notes, and `make mirror`, `make pnp` and `make resistor-tc` characterise the extracted primitives. `make bias-spread` runs the extracted bias cell over the corners, temperatures and supplies, `make gm-id` tabulates the input device's gm/ID against its gate capacitance, `make ota-hand` gives the operating point behind the OTA's hand checks, and `make dac-hand` measures each bit of the extracted dac5 by AC current. `make switch-ron` gives the on-resistance, the terminal capacitance and the added time constant of each extracted switch of the integrators at ss, -40 C, 1.62 V and at ff, 125 C, 1.98 V, and `make -j3 crossings` runs the shortest bench of every block at the crossings of the specification's ranges and writes doc/crossings.md (about 25 minutes) (bench/point.tcl runs a command bench at a point outside signoff's corners, or in one Monte Carlo sample with --sample N). `python3 -m model.samples FOLDER` tabulates the sndr bench's Monte Carlo samples of a run, and `python3 -m model.settling` is the hand model of settling and supply against the unit capacitor. `make model-analysis` writes the model's figures, the Table I comparison, the bit-weight sensitivity and the 40-seed Monte Carlo of doc/model.md into build/model/. None of these eleven runs in CI. `.ci/run` installs what CI needs and calls `make check`. Every package comes from the distribution through apt-get: make, tcl, tcllib and rsync, magic, netgen-lvs and ngspice where the tool is not on PATH, and python3-numpy and python3-pytest when python3 cannot import them. It then runs the model with the first of python3 and /usr/bin/python3 that has both. Only on a machine without apt-get does it take numpy and pytest from PyPI, into a virtual environment under build/. xschem and OpenVAF come with the project's machines and are not installed by `.ci/run`, which stops with a message when either is not on PATH.

## Hand-over views

| view | file | rebuilt by |
|---|---|---|
| xschem symbol | views/stage1.sym | `tclsh views/symbol.tcl netlist/stage1.spice views/stage1.sym` |
| LEF | lef/stage1.lef | `make lef` |
| Verilog-A integrator | views/integrator.va, compiled into build/views/model/integrator.osdi | `make views-model` |
| datasheet | doc/datasheet.md | `make datasheet`, after `signoff run signoff/stage1.toml` |

`make views` checks the symbol with xschem against the netlist and the LEF, runs the transfer and settle benches at tt, 27 C, 1.8 V for the model's tables, compiles the model with OpenVAF and holds it within 1 mV of the extracted integrator1, and regenerates the datasheet from the last signoff run. It takes about 2.5 minutes, or 3 minutes when integrator1 and stage1 must be extracted again. It is not part of `make check`, because its datasheet step needs a finished signoff run, but the tcltest suites of `make check` read the committed symbol with xschem, compile the model and check the committed datasheet against its run. doc/views.md gives the checks and their figures.

## Tools

| tool | used for |
|---|---|
| Magic (sky130A technology from `$PDK_ROOT`) | layout generation, extraction, LEF and GDS, the antenna check |
| netgen | the port match of cells that hold no device |
| ngspice | benches and probes |
| KLayout | DRC through `signoff` |
| xschem | reading the symbol in batch mode for the symbol check |
| OpenVAF | compiling the Verilog-A integrator for ngspice's OSDI interface |
| tclsh 8.6 with tcllib | the ring check, the antenna check, the ratio benches, the resistor temperature correction and the tcltest suites |
| python3 with numpy and pytest | the behavioural model of the loop and its tests |
| `signoff` | the project's sign-off |

`signoff` runs the kit's DRC and LVS, extracts parasitics, runs the benches over corners and holds every figure against the specification's rows in `signoff/*.limits.toml`. Its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on `signoff/pending`, which `make check` prints.

## Layout

| folder | contents |
|---|---|
| layout/ | `nookcell.tcl` (units, shapes, pins and output), nookcell/ (the procedures of each family of primitives and `compose.tcl`, the composition of finished cells), `build.tcl` (the driver), one build script for each family of cells, `capacitors.tcl` (the integrators' capacitor arrays, saved as parts only), `integrator.tcl` (both integrators, composed as their netlists read) and `stage1.tcl` (the first stage, integrator1 stacked over integrator2 turned upside down on one axis) |
| netlist/ | hand-written SPICE subcircuits |
| bench/ | ngspice decks and command benches: common.tcl (the bench library, which every Tcl bench sources: running ngspice, the fixed levels, the phase plan, the SPICE reader, the resistor temperature correction and the settling procedures), probe/ (probes of the first-stage notes), ratio/ (the ratio benches), bias/, ota/, integrator/ and stage1/ (the bias, OTA, integrator and first-stage benches), mirror/, pnp/, resistor_tc/ and switch/ (characterisation), resistor_tc.tcl (the temperature correction as a command) and point.tcl (a command bench at one point outside signoff's corners or in one sample) |
| check/ | the ring check, the port match and the symbol check |
| signoff/ | configurations, the locked limits and pending |
| tests/ | tcltest suites, pytest suites (model/), cases/, faults/ and misses, the list of cases known to fail with the reason for each (empty when none fails), which `make check` prints |
| lef/ | committed LEF |
| views/ | the xschem symbol of stage1 and the Verilog-A integrator, with the generators of the symbol, the model's tables and the datasheet, and the make rules of the views |
| model/ | the numpy model of the Proposed I loop, its FFT bench and analyses |
| doc/ | primitive, model, first-stage and hand-over notes, the design review, the generated datasheet and datasheet_run/, the signoff run it came from |

## Primitives

| procedure | cells | parameters |
|---|---|---|
| `nookcell::guard_ring` | guard_ring_p, guard_ring_n (each also _wide and _narrow) | type (ptap or nwell), inner width and height, ring width, in um |
| `nookcell::centroid_pair` | centroid_pair, centroid_pair_p | type (nmos or pmos), W, L, fingers, multiplier, dummies, pattern (ABBA or ABBA/BAAB), ring width, the gate whose bus runs above every row |
| `nookcell::cascode_mirror` | cascode_mirror, cascode_mirror_p | type, W, L, fingers, multiplier, dummies, ratio, ring width, split outputs, join ports, the two outputs drawn as sides |
| `nookcell::xhigh_resistor` | xhigh_resistor, xhigh_resistor_narrow | W (a kit width), L, segments, dummies |
| `nookcell::ringed_pnp` | ringed_pnp, ringed_pnp_small | emitter (3.40 or 0.68 um), ring width |
| `nookcell::mim_array` | mim_array | group map, unit W and L, dummy rings, top plate of each row, buses clear for composition |
| `nookcell::nd_resistor` | nd_resistor, nd_resistor_wide | W, L, segments, dummies |
| `nookcell::switch` | switch, and switch_top, switch_series, switch_input, switch_dac, switch_reset, switch_cmfb and switch_dac2 to switch_dac32 for the first integrator, switch_top2, switch_series2, switch_input2 and switch_common2 for the second | NMOS W and L, fingers, PMOS to NMOS width ratio, dummies, ring width, PMOS L |
| `nookcell::inverter` | inverter | W, L, fingers, PMOS to NMOS width ratio, dummies, ring width |
| `nookcell::diode` | diode_p, diode_n | type (nmos or pmos), W, L, fingers, dummies, ring width |
| `nookcell::antenna_diode` | antenna_diode | side, ring width |

The ring is tap diffusion with licon, li, mcon and met1 all round, and the met1 ring is the one port (VSS for ptap, VDD for nwell). The n-well ring's well also covers its interior, so that PMOS devices can be placed inside it. The narrowest ring is 0.29 um, and the interior must be at least 0.27 um each way. The pair and the mirror return the plan of their ring, and the build script draws it with `nookcell::enclose`. The switch, an LVT transmission gate, the inverter and the diode-connected MOS draw their ptap and n-well rings themselves with the same procedure.

The first blocks built from them are cgm_bias, the constant-gm bias, the two folded-cascode OTAs ota and ota2, each holding its own cgm_bias with its tail on its own mirror and its sink bias brought out for the integrator's CMFB, and dac5, the 5-bit binary MiM DAC array of the first integrator in 3.5 x 3.5 um units, whose MSB group also samples the input, so that the integrator needs no separate input capacitor. The bias and the OTAs are drawn as floorplans by `nookcell::compose`: cgm_bias in three rows, and each OTA about its axis, the input pair over the ports, the sink mirror above it and the source mirror turned over the sink, with the bias cell on top. dac5 is one mim_array with two top plates. The switched-capacitor integrators integrator1 and integrator2 are composed from the OTAs, dac5, their capacitor arrays, the switches and the inverter, and each holds its own switched-capacitor CMFB. They are floorplans too: the OTA on the cell's axis at the top, under it rows of capacitor arrays with their switches beside them, met3 channels between the rows and the links between channels in lanes beyond the flanks. stage1, the first stage, stacks integrator1 over integrator2, turned upside down, on one axis, with its own tracks between them. Each OTA makes the gate of its PMOS cascodes from a `nookcell::diode` part of the cascodes' length. All seven are signed in `signoff/stage1.toml` for drc, lvs, pex, lef and rebuilt. There the integrators' transfer test (bench/integrator/transfer.tcl) holds their gain and output common mode, and the first stage's settle and supply benches (bench/stage1/) hold its settling and current, at the first stage's points, with the quantizer summer's input capacitors on x1 and x2 (0.15 and 0.075 pF a side). The sndr bench (bench/stage1/sndr.tcl) runs the behavioural model on the DAC's levels at the major carries and both integrators' curves, measured on the extracted stage at each point, and bench/stage1/dac_step.tcl makes the DAC steps on their own. doc/stage1.md gives the circuits, their figures over the corners and the current budget. The guard ring notes in `doc/primitives.md` give the drawing rules and the signed sizes.
