# Hand-over views

A user who places the first stage in a modulator gets four views beside its layout. The LEF is written by Magic and held by signoff's rebuilt check. The other three come from generators in views/, and `make views` rebuilds and checks them.

| view | file | generator | check |
|---|---|---|---|
| schematic symbol | views/stage1.sym | views/symbol.tcl, from netlist/stage1.spice | check/symbol.tcl, with xschem in batch mode |
| LEF | lef/stage1.lef | Magic (`make`, `make lef`) | signoff rebuilt |
| behavioural model | views/integrator.va | views/integrator_table.tcl writes its tables, OpenVAF compiles it | bench/integrator/model.tcl, against the extracted integrator1 |
| datasheet | doc/datasheet.md | views/datasheet.tcl, from the run in doc/datasheet_run | tests/datasheet.test |

`make views` runs `views-symbol`, `views-model` and `datasheet` in turn. It took 2 min 26 s with integrator1 and stage1 already extracted and every table made again, and `make views-model views-symbol` took 2 min 59 s on the build of commit 91b2f96, when both cells had to be extracted again after a layout build. It is not part of `make check`, because the datasheet step needs a finished signoff run. The tcltest suites of `make check` do cover the views: tests/symbol.test reads the committed symbol with xschem, tests/integrator_model.test compiles the model and simulates it against an ideal integrator, and tests/datasheet.test checks that doc/datasheet.md is the generator's output for doc/datasheet_run.

## Symbol

views/symbol.tcl reads the `.subckt` line of netlist/stage1.spice and writes one pin for each port in that order, so xschem's `@pinlist` follows the netlist. The directions come from the generator's port table, which is the plan's table of the first stage's ports. xschem has no supply direction, so VDD and VSS are inout. A port of the netlist that is not in the table, or a table entry that the netlist lacks, stops the generator.

The symbol has inputs on the left, grouped as signal input, references and common modes, code, phases and reset, outputs on the right, VDD on top and VSS below. Pins stand 20 units apart on xschem's 10-unit grid. Its properties are `type=subcircuit`, `format="@name @pinlist @symname"` and `template="name=x1"`. There is no stage1.sch, and without a `spice_sym_def` xschem writes an empty `.subckt stage1` into the netlist of every schematic that uses the symbol, which would hide the real one. The symbol therefore carries a `spice_sym_def` of one comment line, and the user's deck includes netlist/stage1.spice with the netlists it instantiates, or the extracted netlist. The first line of the file says that it is generated and by what.

check/symbol.tcl runs `xschem -x -q -r` on check/symbol_xschem.tcl with a home folder of its own and `set undo_type memory`, because runs that start together share ~/.xschem. The script reads each pin's name and direction and the symbol's properties, places one instance with a label of its own name on every pin, netlists it and hands back the instance line. The check fails on:

- a port of the netlist without a pin, a pin that is no port, or a pin that the LEF lacks or the LEF's pin that the symbol lacks,
- pins out of the netlist's order, and an instance line that does not list the ports in that order,
- a direction other than the port table's,
- a pin off the grid, and a type, format or template other than the above,
- a missing or unreadable symbol, netlist or LEF, xschem not on PATH, and a run that does not reach the script's last line.

Every pin of the library's LEF is `DIRECTION INOUT`, because `nookcell::pin_steps` declares each port inout. The LEF therefore cannot confirm an input or an output. The check takes INOUT as undeclared and holds the LEF's USE instead (POWER or GROUND for VDD and VSS, SIGNAL for every other pin), and a direction other than INOUT must equal the symbol's. xschem exits with status 10 after netlisting any subcircuit, its own library's verilog_delay.sym included, so the script exits explicitly and the check requires its last line.

`make views-symbol` rebuilds the symbol into build/views/symbol/, fails if the committed one differs, and prints `PASS views/stage1.sym: the pins of stage1 match netlist/stage1.spice and lef/stage1.lef` for the 26 ports of this build.

## Integrator model

views/integrator.va models the first integrator (integrator1) as the delaying switched-capacitor integrator of the loop model,

x[n+1] = pole(x[n]) x[n] + gain(x[n]) a1 (u[n] - dac[n]),

with x the differential output, u the differential input sampled when P1D falls and dac = (k - 15)/8 (REFP - REFN) for the code k on D4 to D0. Its ports are those of integrator1, in the same order. VCMI, the complements and the delayed phase P2D are not used.

OpenVAF accepts `@(cross())` but runs the body of the event at every evaluation. In a one-off probe outside the project's benches, a sample-and-hold on the falling edge of a 20 MHz clock followed a 10 MHz sine (0.99999 V at 25 ns against the sine's 1.0 V). It refuses `$table_model` and `last_crossing`. The model therefore holds its samples on three internal nodes, each a capacitor of `node_capacitance` charged through a conductance that a logic input switches:

| node | follows | while |
|---|---|---|
| held_input | V(INP, INN) | P1D is high |
| held_output | the output state | P1 is high |
| state | the update above, or zero while RST is high | P2 or RST is high |

A logic input counts as high by tanh of its distance from half of V(VDD, VSS) over `threshold_width`. The state settles in φ2 with the time constant `tau`, and X1P and X1N are VCM + cm ± state/2, ideal voltage sources. The model draws no current from its inputs, references or common modes.

| parameter | default | |
|---|---|---|
| tau | generated | x1_tau_ns of the settle bench |
| a | 0.5 | a1 |
| cm | 0 V | output common mode less VCM |
| sample_tau | 20 ps | time constant of the sampling nodes |
| threshold_width | 0.02 V | |
| node_capacitance | 1 pF | |
| leakage | 1e-18 S | on each internal node |

views/integrator_table.tcl writes build/views/model/integrator_table.vams: `tau` from the settle bench's x1_tau_ns, and the analog functions gain_at(x) and pole_at(x), which interpolate the x1 curves of the transfer test's transfer.json linearly and hold the end values outside them, as the numpy model does. It refuses a missing file, text that is not JSON, a table without x1, lists of unequal length or shorter than 2, a value that is not a number or lies outside its range (levels within ±2 and gain 0.5 to 1.5, as the model's bench takes them, and pole 0.5 to 1.01), levels that do not rise, and a settle output without exactly one x1_tau_ns. The model's bench (model/sndr.py) takes poles up to 1.0 only, but with the merged capacitors the transfer test gives integrator1 a pole of 1.00002 at +0.106 V, its offset drift read as a pole, and the model's bench refuses that table. `openvaf -I build/views/model views/integrator.va` then compiles it into build/views/model/integrator.osdi. ngspice 45 here loads it with `osdi FILE` in .spiceinit (`pre_osdi` is not a command of this build), and an instance reads

```
N1 INP INN X1P X1N REFP REFN VCM VCMI D0 D1 D2 D3 D4 P1 P1B P1D P1DB P2 P2B P2D P2DB RST VDD VSS integrator_model
.model integrator_model integrator
```

### Check against the extracted integrator

bench/integrator/model.tcl runs the transfer test's deck twice with one sequence: a reset period, then ten periods whose input and code move x1 by up to 0.475 V a period to ±0.46 V, with the DAC carrying most of the charge in some periods and the input in others. The first run is the extracted integrator1 with the transfer test's power-up seed, and the second is the compiled model in its place, with a largest time step of 0.05 ns, because ngspice's own step control ended the model's exponential settling about 2e-4 of the step short (under 3e-5 with the cap). The bench compares the differential output 0.1 ns before P2 falls in each of the ten periods, prints the largest difference as model_error_mv and fails past 1 mV. It also prints the same figure for an ideal integrator, x + a1 (u - dac), to show what the tables add.

`make views-model` at tt, 27 C, 1.8 V (bench/point.tcl with the typical resistors and capacitors) on the build of commit 4d91dbc, with the merged input and DAC capacitors and the summer load on x1 in both the transfer test and the check:

| period | extracted integrator1 | model | difference |
|---|---|---|---|
| 1 | +0.4004 V | +0.4003 V | -0.079 mV |
| 2 | +0.4503 V | +0.4501 V | -0.140 mV |
| 3 | +0.3624 V | +0.3623 V | -0.165 mV |
| 4 | -0.0132 V | -0.0133 V | -0.060 mV |
| 5 | -0.3637 V | -0.3636 V | +0.098 mV |
| 6 | -0.4635 V | -0.4632 V | +0.311 mV |
| 7 | -0.3755 V | -0.3752 V | +0.300 mV |
| 8 | +0.0878 V | +0.0880 V | +0.245 mV |
| 9 | +0.4006 V | +0.4008 V | +0.183 mV |
| 10 | -0.0749 V | -0.0749 V | +0.033 mV |

The model stays within 0.311 mV (period 6), and an ideal integrator would miss by 1.167 mV (period 5). The tables came from the transfer test at the same point (gain error +0.1052%, pole error 1756.8 ppm, common mode -19.73 mV) and tau from the settle bench on stage1 (x1_tau_ns = 1.725 ns, x1_ns = 14.302 ns). Settling with that tau leaves exp(-19.85/1.725), about 1e-5, of each step at the end of φ2, so the differences come from the tables. The transfer test reads the first integrator's offset drift as part of the pole (0.99824 at -0.095 V and 1.00002 at +0.106 V), and the model applies the pole in proportion to x, so it spreads the drift over the output range. Its tables are also read in the middle of the next φ1, not at the end of φ2. We have not separated these causes.

On the build before the capacitors were merged (commit 91b2f96) the same check gave 0.663 mV against 1.253 mV for the ideal integrator, with x1_tau_ns = 2.259 ns.

tests/integrator_model.test compiles the model with small tables from tests/cases and simulates it on the same sequence without the transistor level: with gain and pole of 1 it follows x + a1 (u - dac) within 1 uV, with a four-level table it follows the interpolated recursion within 1 uV, and with tau = 2.427 ns each output falls short of its target by exp(-19.8/2.427) of the step within 20 uV. The comparison fails at 1.001 mV and passes at 0.999 mV, keeps the largest difference whether it comes first or last, and refuses outputs missing for a period, an output that is not a number, a record that ends before the last φ2 and a missing compiled model. The generator's refusals above each have a case.

## Datasheet

doc/datasheet.md is made in two steps, both in `make datasheet`:

1. `tclsh views/datasheet.tcl copy build/signoff/stage1 signoff/stage1.toml signoff/pending doc/datasheet_run` copies spec/table.md and spec/values.csv of the last signoff run, with signoff/pending, and writes rows.txt (the name, about text, stretch and samples of every row of the configuration and the limits file it includes) and run.txt (signoff's version, the verdict, the spec check's status and time and the checks not run, from report.json, and the commit at the time of the copy). It refuses a run that left out spec and a run whose committed inputs (the netlists) differ from the files now in the tree, so the commit names the netlists that the run read.
2. `tclsh views/datasheet.tcl write doc/datasheet_run doc/datasheet.md` writes the datasheet from the copy alone.

The datasheet states the design (ports from the symbol's port table, levels, phase plan and summer load from the bench library, and the supply and temperature range of the run's points), then one line for every row of the table: its limit, its worst figure with the point where it occurred, its margin and its status. The worst figure is the value of least margin over values.csv, the first of equals, as signoff takes it, and it must equal the table's figure and point to 5 digits, or the generator stops. The margin is the worst figure's distance from its limit, from the nearer limit of a two-sided row, negative where it is missed. A met row reads met, a missed or unmeasured row on the pending list reads pending with its reason, a stretch row reads stretch, and a row without a figure reads not measured. A row with samples gets a table of its distribution (count, values outside the limit, least, median, greatest, mean and standard deviation).

tests/datasheet.test holds a small run in tests/cases/datasheet: the worst point of a min row, a max row and a two-sided row with the worst value first and last, equal margins, a row without a figure (not measured, pending or plain), a missed row off the pending list, a stretch row and the distribution of four samples in either order. It also holds a garbled value, a short line, a missing values file and table, values whose worst differs from the table's, a value for a row that the table leaves unmeasured, an unknown status, a limit in other words and a missing rows file, all of which fail, and the copy with a run that read another version of an input, a run without spec and a report that is not JSON.

### Run of this datasheet

doc/datasheet_run holds the whole `signoff run signoff/stage1.toml -j 4` on the build of commit 523d9b5 (the integrators as floorplans, ota2's CMFB sinks at 11.0 um, the antenna diode), which ended SIGNOFF OPEN: every check passed but spec, where sndr and sndr_mc fail and are pending, and the other 43 rows hold (spec 1828 s). The copy ran at commit 6e2a90a, whose netlists are those of the run, with the pending list written for that run (`make datasheet`). The generator first refused the copy of a whole run, whose list of checks not run is empty, and now writes it as none (tests/datasheet.test, a whole run).

We read three figures of the datasheet against the run's own report (build/signoff/stage1/report.json and its console lines):

| row | datasheet | signoff | margin by hand |
|---|---|---|---|
| settle_x1 | 16.084 ns at ss temp=-40 vdd=1.62, +3.916 ns, met | 16.084 ns (at most 20) at ss temp=-40 vdd=1.62, pass | 20 - 16.084 = 3.916 ns |
| supply_current | 1.3026 mA at ff temp=125 vdd=1.98, +0.1974 mA, met | 1.3026 mA (at most 1.5) at ff temp=125 vdd=1.98, pass | 1.5 - 1.3026 = 0.1974 mA |
| integrator1_cm | -11.21 mV at ff temp=125 vdd=1.98, +38.79 mV, met | -11.21 mV (at least -50, at most 50) at ff temp=125 vdd=1.98, pass | -11.21 - (-50) = 38.79 mV |

The model check above and the symbol are from earlier builds; `make views-model` was not rerun on this one.
