# Hand-over views

A user who places the first stage in a modulator gets four views beside its layout. The LEF is written by Magic and held by signoff's rebuilt check. The other three come from generators in views/, and `make views` rebuilds and checks them.

| view | file | generator | check |
|---|---|---|---|
| schematic symbol | views/stage1.sym | views/symbol.tcl, from netlist/stage1.spice | check/symbol.tcl, with xschem in batch mode |
| LEF | lef/stage1.lef | Magic (`make`, `make lef`) | signoff rebuilt |
| behavioural model | views/integrator.va | views/integrator_table.tcl writes its tables, OpenVAF compiles it | bench/integrator/model.tcl, against the extracted integrator1 |
| datasheet | doc/datasheet.md | views/datasheet.tcl, from the run in doc/datasheet_run | tests/datasheet.test |

`make views` runs `views-symbol`, `views-model` and `datasheet` in turn. It took 2 min 26 s with integrator1 and stage1 already extracted, and `make views-model` took 3 min 15 s when both had to be extracted again after a layout build. It is not part of `make check`, because the datasheet step needs a finished signoff run. The tcltest suites of `make check` do cover the views: tests/symbol.test reads the committed symbol with xschem, tests/integrator_model.test compiles the model and simulates it against an ideal integrator, and tests/datasheet.test checks that doc/datasheet.md is the generator's output for doc/datasheet_run.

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

views/integrator_table.tcl writes build/views/model/integrator_table.vams: `tau` from the settle bench's x1_tau_ns, and the analog functions gain_at(x) and pole_at(x), which interpolate the x1 curves of the transfer test's transfer.json linearly and hold the end values outside them, as the numpy model does. It refuses a missing file, text that is not JSON, a table without x1, lists of unequal length or shorter than 2, a value that is not a number or lies outside the ranges the model's bench accepts (levels within ±2, gain 0.5 to 1.5, pole 0.5 to 1.0), levels that do not rise, and a settle output without exactly one x1_tau_ns. `openvaf -I build/views/model views/integrator.va` then compiles it into build/views/model/integrator.osdi. ngspice 45 here loads it with `osdi FILE` in .spiceinit (`pre_osdi` is not a command of this build), and an instance reads

```
N1 INP INN X1P X1N REFP REFN VCM VCMI D0 D1 D2 D3 D4 P1 P1B P1D P1DB P2 P2B P2D P2DB RST VDD VSS integrator_model
.model integrator_model integrator
```

### Check against the extracted integrator

bench/integrator/model.tcl runs the transfer test's deck twice with one sequence: a reset period, then ten periods whose input and code move x1 by up to 0.475 V a period to ±0.46 V, with the DAC carrying most of the charge in some periods and the input in others. The first run is the extracted integrator1 with the transfer test's power-up seed, and the second is the compiled model in its place, with a largest time step of 0.05 ns, because ngspice's own step control ended the model's exponential settling about 2e-4 of the step short (under 3e-5 with the cap). The bench compares the differential output 0.1 ns before P2 falls in each of the ten periods, prints the largest difference as model_error_mv and fails past 1 mV. It also prints the same figure for an ideal integrator, x + a1 (u - dac), to show what the tables add.

`make views-model` at tt, 27 C, 1.8 V (bench/point.tcl with the typical resistors and capacitors) on the build of commit a3abb7b, with the summer load on x1 in both the transfer test and the check:

| period | extracted integrator1 | model | difference |
|---|---|---|---|
| 1 | +0.3991 V | +0.3986 V | -0.455 mV |
| 2 | +0.4487 V | +0.4481 V | -0.603 mV |
| 3 | +0.3609 V | +0.3605 V | -0.428 mV |
| 4 | -0.0137 V | -0.0136 V | +0.066 mV |
| 5 | -0.3628 V | -0.3624 V | +0.420 mV |
| 6 | -0.4621 V | -0.4615 V | +0.600 mV |
| 7 | -0.3742 V | -0.3737 V | +0.544 mV |
| 8 | +0.0875 V | +0.0879 V | +0.384 mV |
| 9 | +0.3993 V | +0.3993 V | -0.028 mV |
| 10 | -0.0746 V | -0.0744 V | +0.173 mV |

The model stays within 0.603 mV (period 2), and an ideal integrator would miss by 1.618 mV (period 3). The tables came from the transfer test at the same point (gain error -0.3453%, pole error 2267.7 ppm, common mode -18.87 mV) and tau from the settle bench on stage1 (x1_tau_ns = 2.608 ns). The model's output is smaller than the circuit's at every large level. With tau of the whole stage, where integrator2's input also loads x1, the model leaves exp(-19.85/2.608), about 5e-4, of each step unsettled at the end of φ2 (0.22 mV on 0.45 V), while integrator1 alone settles further. The tables are also read in the middle of the next φ1 and not at the end of φ2. We have not separated the two.

tests/integrator_model.test compiles the model with small tables from tests/cases and simulates it on the same sequence without the transistor level: with gain and pole of 1 it follows x + a1 (u - dac) within 1 uV, with a four-level table it follows the interpolated recursion within 1 uV, and with tau = 2.427 ns each output falls short of its target by exp(-19.8/2.427) of the step within 20 uV. The comparison fails at 1.001 mV and passes at 0.999 mV, keeps the largest difference whether it comes first or last, and refuses outputs missing for a period, an output that is not a number, a record that ends before the last φ2 and a missing compiled model. The generator's refusals above each have a case.

## Datasheet

doc/datasheet.md is made in two steps, both in `make datasheet`:

1. `tclsh views/datasheet.tcl copy build/signoff/stage1 signoff/stage1.toml signoff/pending doc/datasheet_run` copies spec/table.md and spec/values.csv of the last signoff run, with signoff/pending, and writes rows.txt (the name, about text, stretch and samples of every row of the configuration and the limits file it includes) and run.txt (signoff's version, the verdict, the spec check's status and time and the checks not run, from report.json, and the commit at the time of the copy). It refuses a run that left out spec and a run whose committed inputs (the netlists) differ from the files now in the tree, so the commit names the netlists that the run read.
2. `tclsh views/datasheet.tcl write doc/datasheet_run doc/datasheet.md` writes the datasheet from the copy alone.

The datasheet states the design (ports from the symbol's port table, levels, phase plan and summer load from the bench library, and the supply and temperature range of the run's points), then one line for every row of the table: its limit, its worst figure with the point where it occurred, its margin and its status. The worst figure is the value of least margin over values.csv, the first of equals, as signoff takes it, and it must equal the table's figure and point to 5 digits, or the generator stops. The margin is the worst figure's distance from its limit, from the nearer limit of a two-sided row, negative where it is missed. A met row reads met, a missed or unmeasured row on the pending list reads pending with its reason, a stretch row reads stretch, and a row without a figure reads not measured. A row with samples gets a table of its distribution (count, values outside the limit, least, median, greatest, mean and standard deviation).

tests/datasheet.test holds a small run in tests/cases/datasheet: the worst point of a min row, a max row and a two-sided row with the worst value first and last, equal margins, a row without a figure (not measured, pending or plain), a missed row off the pending list, a stretch row and the distribution of four samples in either order. It also holds a garbled value, a short line, a missing values file and table, values whose worst differs from the table's, a value for a row that the table leaves unmeasured, an unknown status, a limit in other words and a missing rows file, all of which fail, and the copy with a run that read another version of an input, a run without spec and a report that is not JSON.

### Run of this datasheet

doc/datasheet_run holds `signoff run signoff/stage1.toml --only spec -j 2` on the build of commit a3abb7b, which took 35 minutes (spec 2097 s) and ended SIGNOFF PARTIAL with spec open: settle_x1 (25.508 ns), settle_x2 (24.327 ns), sndr and sndr_mc fail and are pending, and the other 23 rows hold. The copy ran at the same commit.

We read three figures of the datasheet against the run's own report (build/signoff/stage1/report.json and its console lines):

| row | datasheet | signoff | margin by hand |
|---|---|---|---|
| settle_x1 | 25.508 ns at ss temp=-40 vdd=1.62, -5.508 ns, pending | 25.508 ns (at most 20) at ss temp=-40 vdd=1.62, fail, on the pending list | 20 - 25.508 = -5.508 ns |
| supply_current | 1.205 mA at ff temp=125 vdd=1.98, +0.295 mA, met | 1.205 mA (at most 1.5) at ff temp=125 vdd=1.98, pass | 1.5 - 1.205 = 0.295 mA |
| integrator1_cm | -27.72 mV at ff temp=-40 vdd=1.62, +22.28 mV, met | -27.72 mV (at least -50, at most 50) at ff temp=-40 vdd=1.62, pass | -27.72 - (-50) = 22.28 mV |

The reason that signoff/pending gives for settle_x1 quotes 26.03 ns at the same point, which is not this run's figure, and the one for sndr says that the first stage is not built, while what is missing is the sndr bench. The datasheet prints both reasons as the pending list gives them.
