Design review
=============

Before any design work, three independent reviews of the first-stage plan, given only the requirements and the plan, worked concrete cases through it with hand calculations, a numpy model of the loop and short ngspice probes, and reported only faults they could show. Seven faults remained after duplicates were merged. Each was fixed in the plan or in the locked limits, and no requirement was eased. The last column names the test, bench or run that will cover the fault, by the name it has or will have in this project.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An unwindowed FFT of an ideal d = 1 loop reads 55 to 65 dB against the closed-form 98.0 dB, because the fourth-order noise above the band leaks into it. The sndr rows would fail on a perfect circuit and the opened-MSB fault could not be told apart.
     - high
     - 4-term Blackman-Harris window, signal summed over ±4 bins, DC bins out of the noise, 2048 warm-up samples dropped, signal in a prime bin.
     - model test that the ideal loop reads within 1 dB of 98.0 dB (nookcell:model:loop); the sndr bench
   * - R2
     - The major-carry steps at codes 0 to 4 move x1 by 0.44 to 0.94 V in one φ2, outside the OTA's tested range. A gain change of a few percent there puts 4e-4 on the MSB weight, and the default reltol (about 0.8 mV) is eight times too coarse.
     - high
     - Hold x1 near zero with a DC input that cancels the code's mean charge, reset between steps, step across the carries 7-8, 11-12, 13-14, 15-16 and 16-17, and resolve 0.1 mV (reltol 1e-5 or finer).
     - DAC step test on an ideal-capacitor netlist, whose weights must come out binary within 1e-5; unit charge against C·Vref; the sndr bench
   * - R3
     - Between ss with high passives at -40 C and ff with low passives at 125 C and 1.98 V, a constant-gm bias moves its current 2.35 times, and a gm/ID = 12 pair would need 4.9 times. Sized for settling at the slow end the stage draws 2 to 4 mA at the fast end, and sized at tt it misses settle_x1 at ss (23 ns).
     - high
     - Budget gm at the lowest-gm point and current at the highest-current point, run the input pairs near weak inversion (gm/ID ≥ 20 at ss, -40 C), use 4 x 4 um units, hold the lowest-current total near 0.47 mA, and give each OTA its own bias.
     - settle_x1, settle_x2 and supply_current at every corner; the bias spread run (nookcell:run:bias_spread)
   * - R4
     - ngspice drops tc1 and tc2 of the res_xhigh_po body, an expression-valued resistor. A segment reads 17.03 kΩ at -40 C and 17.00 kΩ at 125 C, where silicon moves it by +17% and -22%. gm at ss, -40 C would be 15% under what CI signs off, and current at ff, 125 C at least 27% over.
     - high
     - Every bench that simulates a bias scales each res_xhigh_po body by the kit's coefficients at the run temperature before ngspice runs.
     - tests of the scaling procedure against a hand calculation at -40 and 125 C (nookcell:check:resistor_tc); every bias-dependent row
   * - R5
     - The settling budget assumed 50 fF units and one switch per path. At ss with cap high a 5 x 5 um unit is 61.4 fF, every path holds two switches, and the linear solve gives 22.6 to 23.4 ns to 0.1%, over the 20 ns row before slewing.
     - high
     - Budget τ at ss with cap high and both switches, size each switch for 150 Ω or less at ss, -40 C, 1.62 V, and require gm1 ≥ 1.6 mS with the 4 x 4 um unit.
     - settle_x1 at ss; the switch on-resistance run (nookcell:run:switch_ron)
   * - R6
     - With VCMI = 1.0 V the input pair needs about 0.87 V of VGS at its real density at ss, -40 C. The tail is left about 0.13 V, where a gm/ID = 12 tail carries 83% of its current, and gm1 falls 9 to 17% at the corner that is already short.
     - medium
     - VCMI = 1.1 V, VGS budgeted at the pair's real density, top-plate switches sized at 1.1 V.
     - the OTA rows at ss, -40 C, 1.62 V; ota_ac prints each tail's VDS - VDSAT
   * - R7
     - The plan quoted Table I's ±0.2 V for x1, which holds for d = 4. At d = 1 and -6 dBFS x1 peaks at 0.23 V differential and steps by up to 0.44 V in one cycle, which slews a gm/ID = 12 pair, while the settle rows used a 0.2 V step and the model one linear gain.
     - medium
     - Settle rows take a 0.5 V step, a new binding row holds 37 dB over 0.6 Vpp (ota_swing_loop), and the integrator transfer test measures gain across ±0.3 V for the model to apply as a function of the output.
     - settle_x1 and settle_x2; ota_swing_loop; the transfer test of the sndr bench

The reviews found these sound: the loop algebra (Y = U + (1/d)(1 - z^-1)^4 E2 with E1 cancelled), the 31-level code with its fixed unit, the charge signs through both phases, every switch off at its node, β1 and kT/C, the MiM mismatch per unit, the code range at -6 dBFS, the output headroom, the MiM array area, and Magic's extraction of the pnp, the MiM and xhigh_po. They did not show the CI time to fail, but about 130 transient runs of the extracted first stage must each take 20 s or less.
