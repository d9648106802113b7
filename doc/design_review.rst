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

Second review
-------------

A second reading of the plan and the specification raised four more cases, none of them simulated. We ran the shortest probe that would show each one (``make probe-NAME``, decks in bench/probe/) and all four held. None of the parts they touch is built yet, so each rule went into the first-stage design notes and each case into the reason of the pending row that will close it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 8 28

   * - #
     - failing case
     - what we ran
     - severity
     - rule, and the row that holds it open
   * - S1
     - A reset that shorts each feedback capacitor turns the OTA into a follower, so its inputs fall from VCMI = 1.1 V to VCM = 0.8 V and the input pair's tail leaves saturation. The DAC step and transfer tests start from reset, so they would measure a starved OTA.
     - reset_headroom at ss, -40 C, 1.62 V: with the inputs at 0.80 V the tail sits 62 mV into triode and carries 67.5% of its current, with gm 28% down. At 0.96 V, the first φ2 after release, it carries 96%.
     - high
     - Reset takes the input plate of each feedback capacitor to VCMI and its output plate to VCM, in both integrators. nookcell:cell:integrator1 and integrator2.
   * - S2
     - The current budget applied only the hot end of the resistor's temperature change. Current follows 1/R and the temperature in a constant-gm core, so the spread is the product of both ends, and the plan's 1.32 mA at the highest-current point is too low.
     - bias_spread, a K = 4 core near weak inversion with the temperature coefficients on the body: the current moves 3.57 times between the two points (2.37 without them), so the plan's 0.47 mA becomes 1.68 mA. The first run read 3.61 with the nominal tc1 at every corner.
     - high
     - Budget with the measured spread, at most 1.5 mA over the spread at the lowest-current point (0.42 mA at 3.57). stage1:spec:supply_current and nookcell:run:bias_spread.
   * - S3
     - The settling budget left out the capacitance of the 150 Ω switches, the reset switches and the CMFB capacitors, which lower β1 and raise the load on x1.
     - switch_cap at ss, -40 C, 1.62 V: 80 um and 72 um LVT devices give 142 Ω, 0.149 pF at a conducting terminal and 0.060 pF off. Cp comes to about 0.6 pF, β1 to 0.34, the effective load to 1.37 pF, and gm1 to about 2.2 mS against 1.6 mS. The case's 0.5 pF a switch was high, but its conclusion holds.
     - high
     - Size the switches first and put their capacitance and the CMFB capacitors into β1 and the load before gm1 and the current. stage1:spec:settle_x1 and nookcell:run:switch_ron.
   * - S4
     - No time was given for Q1, the forming of E1, Q2 and the adder between the sampling of U[n] and the rise of φ2, which leaves about 1 ns. A late code adds a loop delay the model lacks, and every row would still pass, because the benches drive D from ideal sources.
     - nothing to simulate before the quantizers exist; the plan's phases give the 1 ns by arithmetic.
     - medium
     - A phase plan with 8 ns for the decisions and 1 ns of D setup, φ1 of 19.5 ns and φ2 of 20 ns, used by every stage1 bench, and a figure for x1 settling onto Cs2 in φ1. nookcell:cell:stage1 and stage1:spec:settle_x1.

Third review
------------

The revised timing, settling, spread and current budget went, with the requirements, to one reviewer who recomputed it by hand, with numpy and with short one-thread ngspice probes on schematic devices. The settling arithmetic, slewing on the 0.5 V step, the timing table, the headroom at ss, -40 C, 1.62 V, the spread and the CI run count held. Three faults were shown, all in the current budget.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - gm/ID = 31 at ss, -40 C needs about 1.6 mm of input pair (1.54 pF of gate), while a 200 um pair gives 27.9 at 0.21 pF. With the gate and the 150 Ω switches inside Cp, the lowest-current total is 0.42 to 0.46 mA, which a spread of 3.61 takes to 1.52 to 1.64 mA against the 1.5 mA row, and keeping a 0.14 mA tail instead misses settle_x1.
     - high
     - gm1 chosen from a simulated table of gm/ID against gate capacitance with the gate in Cp; Cs1 and the DAC share their top-plate switches; switches sized by the time constant they add; the bias resistor made of res_xhigh_po in series with an equal res_generic_nd segment; the unit goes to 3.5 x 3.5 um if the measured current margin is under 10%.
     - ``make bias-spread`` (nookcell:run:bias_spread, a spread of 1.96 on the extracted cgm_bias against 3.27 with res_xhigh_po only); the OTA current table; stage1:spec:supply_current and settle_x1
   * - B2
     - gm2 of 0.6 mS or more needs Cp2 of 0.1 pF or less. With Cp2 = 0.2 pF and 0.40 pF of load outside Ci2, a 0.5 V step settles in 22.8 ns.
     - medium
     - β2 and the x2 load stated in the plan, gm2 about 0.75 mS (a 0.055 mA tail), carried into the current total.
     - the project rows of ota2 (gm2, ota2_gain); stage1:spec:settle_x2
   * - B3
     - PMOS sources at exactly the tail current leave the steered cascode with 0.15% of its current on the 0.5 V step, so any mirror error puts the source in triode, and margin on the sources broke the old total.
     - medium
     - Sources at about 1.2 times the tail in both OTAs, and the total closed again at 0.54 mA at the lowest-current point, 1.35 mA at a spread of 2.5.
     - the ota_swing and settle benches; the OTA current table in the first-stage notes

Fourth review
-------------

Before the integrators were built, their plan went, with the requirements, the first-stage notes, both OTA netlists and the figures of a closed-loop step probe of the extracted ota, to one reviewer who worked the cases by hand, and the probe ran the first case too. The supply total, the load on REFP and REFN, the CMFB polarity and start-up, x1 settling onto Cs2 in φ1 and the loop arithmetic held. Four faults were shown.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - Half of ota's tail sat on CMFB, so the common-mode loop set the tail to twice a source less a sink (about 175 µA at ss, -40 C). With every tail finger's W halved, the probe still settled in 11.55 ns against 11.52 ns, so the fault that must fail settling could not.
     - high
     - The whole tail mirrors the local NMOS bias, and CMFB drives a split part of the NMOS sinks, under the same cascodes.
     - the fault ota_tail_halved against ota_step (and against settle_x1 once the first stage is built)
   * - C2
     - A switched-capacitor CMFB settles the output common mode at VCM plus the difference between the controlled gate's operating voltage (about 0.5 to 0.73 V over the corners) and its refresh voltage. No port carried that gate voltage, and a refresh against VCM or VCMI leaves the common mode at 0.2 to 0.73 V, so a 0.5 V step leaves the 37 dB window at ff, 125 C.
     - high
     - Each OTA brings its sink bias out as the port SINKBIAS, and the CMFB refreshes between VCM and it. The OTA benches hold CMFB as that CMFB will and print the gate, the sink bias and the common mode.
     - the rows ota_cm and ota2_cm; the integrators' common-mode rows, integrator1_cm and integrator2_cm
   * - C3
     - The probe was slowest hot (14.9 ns at ss, 125 C against 11.5 ns at -40 C) at 0.45 V. The 0.5 V step adds about 1.7 ns and the switches about 4 ns, so settle_x1 lands near 20.7 ns, and P2D rising 0.5 ns after P2 left only 19.5 ns of charge window.
     - medium
     - Raise the folding node's pole before adding current, size the shared series switch by the settling it gives, let each delayed phase rise with its phase, and hold the OTA's share in rows of our own at every point.
     - ota_step and ota2_step at 18 points; settle_x1 and settle_x2
   * - C4
     - The thermal figure counted only kT/C of the sampling. The first OTA's own noise held on Ci1, about 2γkT/(β1 Ceff) with γ about 1.9, adds 1.0e-8 V² in band at the input against 7.1e-9 V², so the noise limit is about 68.5 dB, not 72.5 dB.
     - low
     - sndr_thermal includes the OTA's noise, compared once with this hand figure or a transient noise run.
     - the stretch row sndr_thermal
