# Behavioural model of the Proposed I cascade

The model in model/ is the 2-2 cascade with unity STF in both stages and the digital adder inside the first-stage loop, the 'Proposed I' of *Novel topologies of cascade ΣΔ modulators for low-voltage wideband applications* (Section III). It runs in numpy, one sample at a time, in units of the 1.0 V differential reference. The sndr bench of the first stage will drive it with the extracted DAC weights and integrator curves.

## Loop

Each stage is the low-distortion second-order loop with H(z) = z^-1/(1 - z^-1), a1 = 0.5, a2 = 1, b1 = 4 and b2 = 2. In each sample n:

- w1 = U + b1 x1 + b2 x2, and the 4-bit quantizer gives V1 = Q1(w1), E1 = V1 - w1.
- The second stage converts -d E1 with the same structure (states z1, z2) and gives V2 and E2 = V2 - w2.
- The adder forms Y = V1 + V2/d, and the DAC turns Y into its analog level.
- x1 takes a1 (U - level), x2 takes a2 x1, and the second stage integrates its own error.

Both quantizers are mid-rise with 16 levels at odd sixteenths of the reference and thresholds at multiples of 1/8. With d = 1, Y takes the 31 levels from -15/8 to 15/8 in steps of 1/8, the DAC code is k = 8Y + 15, and level(k) = (Σ w_i s_i + w_fixed)/16, where bit i puts its weight w_i on REFP (s_i = +1) or REFN (s_i = -1). With binary weights (1, 2, 4, 8 and 16 units, and the fixed unit on REFP) the level is exactly (k - 15)/8. With d = 4, Y falls on odd multiples of 1/64, and two fractional bits of 1/4 and 1/2 unit extend the code to m = (64Y + 123)/2, which has no counterpart in layout.

The first-stage integrators take their gain and pole as functions of their own output, x[n+1] = pole(x) x + gain(x) a input, interpolated from tables. Thermal noise can be added at each first-stage integrator input, as a variance per sample referred to the input:

- first integrator, sampling: 4kT Cdac/Cs1², where Cdac is every capacitor on the integrator's top plates and Cs1 the part of it that samples the input. Each side samples and transfers once a period. After the merge of Cs1 into the DAC, Cdac is the DAC's 32 units and Cs1 its MSB group of 16, which gives the plan's 8kT/(Cs1 OSR) in band. Before the merge Cdac also holds Cs1, and the same formula gives 12kT/(Cs1 OSR).
- first integrator, its OTA: 2γkT/(β1 Ceff)/a1², the OTA's own noise held on Ci1 at the end of φ2 (finding C4 of the design review), with γ = 1.9, β1 = Ci1/(Ci1 + Cdac + Cp1) and Ceff = Cl1 + Ci1(1 - β1). Cp1 is the rest of the capacitance at the OTA's input in φ2 and Cl1 the load at x1 besides Ci1.
- second integrator: 4kT/Cs2.

Every random draw takes a seed.

The output can be read two ways: the nominal code Y, which the binding rows use, and the DAC level that was fed back, which is what a foreground calibration of the DAC levels would give (sndr_corrected).

Not modelled: the second stage, the quantizers and the adder are ideal, and there is no settling, slewing or clock jitter. Those belong to the transistor-level benches.

## Equation 2 and E1

tests/model/test_loop.py holds the loop to eq. (2) on its own outputs. Y - U equals (1/d)(1 - z^-1)^4 E2 to within 1e-12 over the whole 18432-sample run at d = 1 and at d = 4, computed from the E2 that the model logs. With every threshold of the first quantizer moved by up to 5% of a step (seed 7), E1 changes in 497 of the samples at d = 1 (474 at d = 4), always by a whole step, and Y is bit for bit the same, so the SNDR does not move. A DC input of +0.3 or -0.3 gives a mean output of the same value and sign.

## FFT bench

`python3 -m model.sndr [FILE.json]` runs the bench of design review R1. A -6 dBFS sine (0.5 V peak) sits in bin 103, a prime near a fifth of the band. The first 2048 samples are dropped and the next 16384 go through a 4-term Blackman-Harris window. The signal is the sum of its bin and 4 bins either side, and the noise is every other bin up to fs/(2 OSR) = bin 512, without bins 0 to 4. The bench prints four figures as `name = number`:

| figure | run |
|---|---|
| sndr_db | d = 1, nominal output code |
| sndr_d4_db | d = 4, nominal output code |
| sndr_thermal_db | d = 1 with the thermal noise above at the given temperature |
| sndr_corrected_db | d = 1, output read through the DAC levels |

With no file the weights are binary, the integrators ideal and the capacitors those of the merged first stage at tt with 3.5 x 3.5 um units (Cs1 = 0.4263 pF, Cdac = Ci1 = 0.8526 pF, Cs2 = 0.2132 pF), with Cp1 = 1.113 pF and Cl1 = 1.02 pF as the hand check of the settle bench gives them at tt (in the first-stage notes), at 27 C. `make model-analysis` runs it and writes build/model/figures.txt:

| figure | value | by hand |
|---|---|---|
| sndr_db | 98.07 dB | 97.96 dB, (1/8)²/12 x π^8/(9 x 16^9) of noise against 0.125 |
| sndr_d4_db | 109.89 dB | 110.0 dB, the same with a quarter of the step |
| sndr_thermal_db | 70.14 dB | 69.86 dB, 8kT/Cs1 and the OTA's 2γkT/(β1 Ceff a1²) (β1 = 0.3025, Ceff = 1.615 pF) over OSR against 0.125 |
| sndr_corrected_db | 98.07 dB | equal to sndr_db with binary weights |

The ideal figure moves by about ±1 dB with the signal bin, from 96.88 to 99.98 dB over 18 prime bins from 31 to 191 (`python3 -m model.analysis bins`, build/model/bins.txt), because one FFT of a noise shaped this steeply is a coarse estimate. Bin 103 reads 98.07 dB. The thermal figure is the noise limit that the plan expects, and it is a stretch row.

The first stage's sndr bench (first-stage notes, DAC steps and SNDR) gives sndr_thermal_db = 69.48 dB at tt, 27 C, 1.8 V (`tclsh bench/point.tcl` with bench/stage1/sndr.tcl on the build of commit a98fa3a, with the input and DAC capacitors merged), on capacitors that it reads from the extraction: Cs1 = 448.3 fF (the MSB group), Cdac = 896.6 fF, Ci1 = 894.1 fF, Cp1 = 878.3 fF and Cl1 = 717.6 fF, so β1 = 0.335 and Ceff = 1.312 pF. The same formulas by hand on those capacitors give 4.62e-9 V² of sampling noise and 8.96e-9 V² of the OTA's in band, 69.64 dB, and the model's FFT of one run reads 0.16 dB under that. The plan's hand figure of about 68.5 dB at 125 C scales to 69.73 dB at 27 C, because both terms are proportional to T. It was worked for 4 x 4 um units (Cs1 = 0.58 pF), β1 about 0.34 and Ceff about 1.4 pF, and with 12kT/Cs1 of sampling, before the merge. The bench reads 0.25 dB less: the 3.5 x 3.5 um units give 1.1 dB more kT/C noise and the smaller β1 Ceff (0.440 against 0.476 pF) 0.3 dB more of the OTA's, while the merge takes the sampling term from 12 to 8kT/Cs1. Before the merge the bench gave 68.92 dB at the same point (build of commit 1548458, Cdac = 1344.3 fF, β1 = 0.279). We have not made a transient noise run of the integrator.

The file is a JSON object:

| key | content | checked |
|---|---|---|
| weights | the five bit weights in units, LSB first | required, finite, within 5% of binary |
| fractional_weights | the 1/4 and 1/2 unit bits for d = 4 | within 5% |
| fixed_weight | the fixed unit, which in a measurement also carries the stage's offset | 0 to 2 |
| integrators | x1 and x2, each with level, gain and pole lists | levels rising within ±2, gain 0.5 to 1.5, pole 0.5 to 1.01 (a measured pole can read a little above 1, by the error of the offset taken out of it) |
| capacitors_f | cs1, cdac, cs2, ci1, cp1 and cl1 in F | all six, 1 fF to 100 pF |
| temperature_c | run temperature | -40 to 125 C |

A missing file, a file that is not JSON, an unknown key, a wrong count, a NaN and any value out of its range end the command with status 1 and a message on stderr (tests/model/test_bench.py).

`python3 -m model.codes COUNT` prints the input and the DAC code of the first COUNT samples of the same -6 dBFS run, from the loop's reset state, one sample a line. The first stage's supply bench drives the extracted stage with them (tests/model/test_codes.py).

## Table I

`python3 -m model.analysis table1` sweeps the input from -6 to +3 dBFS in 0.25 dB steps. We take the overload level as the highest input at which the SNDR stays within 6 dB of the line of slope 1 through the -6 dBFS point, and the swing of each amplifier as the peak of its output after the warm-up, in units of the reference. The figures are from `make model-analysis` (build/model/table1.md), and they are printed beside the paper's, not gated.

| d | source | overload (dBFS) | 1st | 2nd | 3rd | 4th |
|---|---|---|---|---|---|---|
| 4 | Table I | 0.50 | 0.15 | 0.10 | 0.15 | 0.10 |
| 4 | model, -6 dBFS | 0.25 | 0.059 | 0.030 | 0.062 | 0.031 |
| 4 | model, 0 dBFS | 0.25 | 0.057 | 0.030 | 0.072 | 0.058 |
| 1 | model, -6 dBFS | 1.75 | 0.235 | 0.122 | 0.062 | 0.031 |
| 1 | model, 0 dBFS | 1.75 | 0.242 | 0.122 | 0.062 | 0.031 |

The overload level at d = 4 is within a quarter of a dB of the paper's. The model's swings at d = 4 are a third to a half of Table I's. The paper does not give its integrator weights or the input level of its swings, so we do not read more into the difference. At d = 1 the first-stage swings grow by the factor of 4 that the 1/d scaling predicts, and x1 peaks at 0.235 V, the figure the settle rows and the OTA swing rows are built on. The d = 1 overload is higher because the second stage absorbs a larger E1 when d is 1.

## Sensitivity to the bit weights

The DAC error reaches the output unshaped. `python3 -m model.analysis sensitivity` puts a relative error on one bit weight at a time (d = 1, build/model/sensitivity.md):

| bit | 1e-4 | 2e-4 | 1e-3 |
|---|---|---|---|
| 1 unit | 97.6 dB | 96.1 dB | 86.5 dB |
| 2 units | 97.4 dB | 93.6 dB | 80.3 dB |
| 4 units | 93.3 dB | 88.1 dB | 74.5 dB |
| 8 units | 89.7 dB | 84.8 dB | 70.9 dB |
| 16 units | 86.1 dB | 80.2 dB | 66.4 dB |

The MSB dominates because it toggles at every crossing of the signal through 1/8, and 1e-4 on it alone takes the loop to 86 dB. The tests hold 1e-4 at 86 ± 1.5 dB and 2e-4 at 80 ± 1.5 dB.

## Monte Carlo with the kit's MiM mismatch

`python3 -m model.analysis montecarlo --runs 40` draws every unit of both sides of the DAC with the kit's 0.47%/sqrt(area in um²), 0.1175% for a 4 x 4 um unit, with seeds 0 to 39. A bit weight is the sum of its units, averaged over the two sides because both switch together, and the fractional bits and the fixed unit are drawn the same way. The figures are from `make model-analysis` (build/model/montecarlo.txt).

| output | worst | median | best | runs at 85 dB or more |
|---|---|---|---|---|
| nominal code (sndr_mc) | 67.7 dB | 77.0 dB | 85.6 dB | 1 of 40 |
| through the DAC levels | 96.2 dB | 97.7 dB | 98.9 dB | 40 of 40 |

This is the analysis behind the expected shortfall of sndr_mc. The MSB's sigma is 0.1175% x 16/sqrt(32) = 0.33% of a unit, or 2e-4 of its weight, which the sensitivity table puts near 80 dB, and every run draws one. By the sensitivity table the MSB alone must stay under about 1e-4 for 86 dB. With the worst of 40 draws near 2.2 sigma, that needs a sigma near 4.5e-5, four to five times smaller than now, or about twenty times the unit area, and the other bits add to it. The plan's estimate with every bit counted is 860 um² per unit, far beyond what the current row allows. Reading the output through measured DAC levels brings every run back within 2 dB of the ideal loop, which is why sndr_corrected is kept as a stretch row for the next release.

The kit takes a unit's area with 0.15 um added to each drawn side, so the 4 x 4 um unit of this table is really 17.2 um² (0.113%), and the 3.5 x 3.5 um unit of the design 13.32 um² (0.129%). `--unit-area` gives the area in um² and `--unit-side` the drawn side, from which the model adds the offset. `--systematic FILE` reads the sndr bench's sndr.json of a nominal run and multiplies every draw by that run's weight errors, so that each run carries the measured static and dynamic error of the layout on top of its mismatch. With 40 runs (seeds 0 to 39):

| unit | errors | worst | median | best | runs at 85 dB or more |
|---|---|---|---|---|---|
| 3.5 um, 13.32 um² | mismatch | 66.0 dB | 76.4 dB | 85.2 dB | 1 of 40 |
| 3.5 um, 13.32 um² | mismatch and the tt run's weights | 66.2 dB | 75.7 dB | 85.1 dB | 1 of 40 |
| 5.8 um, 35.39 um² | mismatch | 70.6 dB | 80.7 dB | 88.6 dB | 7 of 40 |
| 5.8 um, 35.39 um² | mismatch and the tt run's weights | 69.8 dB | 79.7 dB | 90.9 dB | 7 of 40 |
| 1100 um² | mismatch | 85.5 dB | 93.6 dB | 96.9 dB | 40 of 40 |
| 1100 um² | mismatch and the tt run's weights | 77.3 dB | 80.4 dB | 84.1 dB | 0 of 40 |

The tt run is the sndr bench's at tt, 27 C, 1.8 V (`tclsh bench/point.tcl FOLDER tt nom 27 1.8 EXTRACTED tclsh bench/stage1/sndr.tcl`) on the extraction of branch integ at commit c39a02c, with msb_error 2.39e-4 and sndr_db 76.70 dB. Its weights alone, with ideal integrators, give 80.01 dB. The first-stage notes (Monte Carlo of the SNDR) explain the choice of the three units.

`python3 -m model.analysis spread --unit-side 3.5 --share 0.9515` gives the standard deviation of each bit's weight error after the five bits are scaled to 31 LSB, as the DAC step bench scales them, with the mismatch on the MiM's share of a unit's charge (26.645 of 28.003 fF in the extraction). The scaling takes about half of the MSB's variance out, so its error spreads 0.696 times as far as its group's own sigma. tests/model/test_bench.py holds the formula against 2000 scaled draws.
