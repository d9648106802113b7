| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential DC gain of the folded-cascode OTA at the output common mode | at least 40 | 59.134 | dB | ff temp=125 vdd=1.62 | 59.134 | 65.584 | met |
| differential output range, centred on the output common mode, over which the incremental gain is at least 37 dB | at least 0.4 | 1.6912 | Vpp | ff temp=125 vdd=1.62 | 1.6912 | 2.5916 | met |
| lowest incremental differential gain over a 0.4 Vpp differential output range centred on the output common mode | at least 37 | 56.615 | dB | ff temp=125 vdd=1.62 | 56.615 | 60.396 | met |
| lowest incremental differential gain over a 0.6 Vpp differential output range, which covers the 0.46 Vpp that the first integrator reaches at d = 1 and -6 dBFS | at least 37 | 56.477 | dB | ff temp=125 vdd=1.62 | 56.477 | 60.396 | met |
| time from VDD reaching its corner value on a 1 us ramp until the bias current stays within 1% of its final value | at most 5 | 0.4843 | us | ss temp=-40 vdd=1.62 | 0.1805 | 0.4843 | met |
| first integrator, fs = 20 MHz: time from the start of the integrating phase until the output stays within 0.1% of a 0.5 V differential step | at most 20 | 16.084 | ns | ss temp=-40 vdd=1.62 | 9.054 | 16.084 | met |
| second integrator, fs = 20 MHz: time from the start of the integrating phase until the output stays within 0.1% of a 0.5 V differential step | at most 20 | 16.455 | ns | ss temp=-40 vdd=1.62 | 10.055 | 16.455 | met |
| average current into every supply pin of the first stage, clocked at fs = 20 MHz | at most 1.5 | 1.3026 | mA | ff temp=125 vdd=1.98 | 0.6585 | 1.3026 | met |
| behavioural SNDR of the Proposed I loop at -6 dBFS, d = 1, OSR 16, with the extracted integrator gain and DAC weights and the nominal binary output code | at least 85 | 76.61 | dB | ss temp=-40 vdd=1.62 | 76.61 | 84.97 | missed |
| the sndr row in a fixed-seed Monte Carlo of device and capacitor mismatch, every sample | at least 85 |  | dB |  |  |  | not measured |
| largest error of an extracted bit capacitance ratio (MiM and wiring to the common top plate) against the binary ratio of the netlist | at most 0.1 | 0.047443 | % | tt | 0.047443 | 0.047443 | met |
| the sndr row with inter-stage gain d = 4 | at least 85 | 74.34 | dB | ff | 74.34 | 96.41 | missed (stretch) |
| the sndr row with the kT/C noise of the drawn capacitors added at the run's temperature | at least 85 | 68.9 | dB | ss | 68.9 | 70.37 | missed (stretch) |
| the sndr row with the output code mapped through the DAC levels measured by the major-carry bench | at least 85 | 80.19 | dB | ss | 80.19 | 94.31 | missed (stretch) |
| charge-pump up and down current mismatch over a 0.4 to 1.4 V output | at most 5 |  | % |  |  |  | not measured (stretch) |
| time from VDD reaching its corner value on a 1 us ramp, every node starting at 0 V, until the core current stays within 1% of its final value | at most 5 | 0.1624 | us | ss temp=-40 vdd=1.62 | 0.0264 | 0.1624 | met |
| the OTA's share of settle_x1: in the first integrator's integrating phase with the kit's MiM capacitors, the time until the output stays within 0.1% of a 0.5 V differential step, the later of up and down | at most 15 | 10.498 | ns | ss temp=-40 vdd=1.62 | 6.192 | 10.498 | met |
| output common mode less VCM with CMFB held at the sink bias plus that difference, as the integrator's switched-capacitor CMFB holds it | at least -50, at most 50 | -6.64 | mV | ff temp=-40 vdd=1.62 | -6.64 | -0.92 | met |
| transconductance of the first OTA's input pair, at VCMI with the common-mode loop of the testbench closed | at least 2.2 | 2.5284 | mS | ss temp=-40 vdd=1.62 | 2.5284 | 3.5332 | met |
| differential DC gain of the second OTA at the output common mode | at least 40 | 57.533 | dB | ff temp=125 vdd=1.62 | 57.533 | 64.561 | met |
| differential output range, centred on the output common mode, over which the incremental gain is at least 37 dB; 0.244 Vpp is twice the 0.122 V peak of x2 that the behavioural model gives at d = 1 and -6 dBFS | at least 0.244 | 1.689 | Vpp | ff temp=125 vdd=1.62 | 1.689 | 2.5875 | met |
| lowest incremental differential gain of the second OTA over 0.244 Vpp centred on the output common mode | at least 37 | 53.127 | dB | ff temp=125 vdd=1.62 | 53.127 | 56.242 | met |
| the OTA's share of settle_x2: in the second integrator's integrating phase with the kit's MiM capacitors, the time until the output stays within 0.1% of a 0.5 V differential step, the later of up and down | at most 15 | 12.673 | ns | ss temp=-40 vdd=1.62 | 9.058 | 12.673 | met |
| output common mode less VCM of the second OTA, with CMFB held as for ota_cm | at least -50, at most 50 | -18.08 | mV | ff temp=125 vdd=1.62 | -18.08 | -12.15 | met |
| transconductance of the second OTA's input pair | at least 0.75 | 1.0754 | mS | ss temp=27 vdd=1.62 | 1.0754 | 1.4735 | met |
| largest error of the first integrator's gain against a1 over ten output levels from -0.6 to 0.6 V differential, each a small input step from a held level, with the phase plan of the first stage | at least -1, at most 1 | -0.5381 | % | ff temp=125 vdd=1.62 | -0.5381 | -0.1221 | met |
| settled output common mode of the first integrator less VCM, with its own switched-capacitor CMFB, the larger of the ends of phi1 and phi2 | at least -50, at most 50 | -11.21 | mV | ff temp=125 vdd=1.98 | -11.21 | 8.15 | met |
| largest error of the second integrator's gain against a2 over ten output levels from -0.6 to 0.6 V differential | at least -1, at most 1 | -0.9051 | % | ff temp=125 vdd=1.62 | -0.9051 | -0.3242 | met |
| settled output common mode of the second integrator less VCM, with its own switched-capacitor CMFB | at least -50, at most 50 | -34.44 | mV | ff temp=125 vdd=1.62 | -34.44 | -7.82 | met |
| time from the rise of P1 until the differential voltage that Cs2 samples from x1 stays within 0.1% of its final value, after a 0.5 V step of x1, the later of the two directions | at most 19.5 | 17.722 | ns | ss temp=-40 vdd=1.62 | 3.774 | 17.722 | met |
| extracted capacitance of X1P, the first OTA's output, side P, less the couplings to the other plates of its own MiMs | at most 352 | 340.19 | fF | tt | 340.19 | 340.19 | met |
| extracted capacitance of X1N, the first OTA's output, side N, less the couplings to the other plates of its own MiMs | at most 352 | 344.66 | fF | tt | 344.66 | 344.66 | met |
| extracted coupling that forms the part of x1 between X1P and X1N, counted in each side's figure | at most 22 | 13.404 | fF | tt | 13.404 | 13.404 | met |
| extracted capacitance of the first integrator's summing node, side P, less the couplings to the other plates of its own MiMs | at most 126 | 108.69 | fF | tt | 108.69 | 108.69 | met |
| extracted capacitance of the first integrator's summing node, side N, less the couplings to the other plates of its own MiMs | at most 126 | 107.78 | fF | tt | 107.78 | 107.78 | met |
| extracted coupling that forms the part of the first integrator's summing node between the sides, counted in each side's figure | at most 33 | 21.161 | fF | tt | 21.161 | 21.161 | met |
| extracted capacitance of the top plate of the first integrator's DAC, side P, less the couplings to the other plates of its own MiMs | at most 127 | 108.39 | fF | tt | 108.39 | 108.39 | met |
| extracted capacitance of the top plate of the first integrator's DAC, side N, less the couplings to the other plates of its own MiMs | at most 127 | 109.06 | fF | tt | 109.06 | 109.06 | met |
| extracted coupling that forms the part of the first integrator's top plate between the sides, counted in each side's figure | at most 48 | 36.487 | fF | tt | 36.487 | 36.487 | met |
| extracted capacitance of X2P, the second OTA's output, side P, less the couplings to the other plates of its own MiMs | at most 153 | 143.96 | fF | tt | 143.96 | 143.96 | met |
| extracted capacitance of X2N, the second OTA's output, side N, less the couplings to the other plates of its own MiMs | at most 153 | 141.88 | fF | tt | 141.88 | 141.88 | met |
| extracted coupling that forms the part of x2 between X2P and X2N, counted in each side's figure | at most 14 | 4.0138 | fF | tt | 4.0138 | 4.0138 | met |
| extracted capacitance of the second integrator's summing node, side P, less the couplings to the other plates of its own MiMs | at most 65 | 56.352 | fF | tt | 56.352 | 56.352 | met |
| extracted capacitance of the second integrator's summing node, side N, less the couplings to the other plates of its own MiMs | at most 65 | 55.808 | fF | tt | 55.808 | 55.808 | met |
| extracted coupling that forms the part of the second integrator's summing node between the sides, counted in each side's figure | at most 17 | 7.875 | fF | tt | 7.875 | 7.875 | met |
| extracted capacitance of the top plate of Cs2, side P, less the couplings to the other plates of its own MiMs | at most 58 | 48.736 | fF | tt | 48.736 | 48.736 | met |
| extracted capacitance of the top plate of Cs2, side N, less the couplings to the other plates of its own MiMs | at most 58 | 49.42 | fF | tt | 49.42 | 49.42 | met |
| extracted coupling that forms the part of Cs2's top plate between the sides, counted in each side's figure | at most 21 | 11.637 | fF | tt | 11.637 | 11.637 | met |
