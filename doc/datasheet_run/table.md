| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential DC gain of the folded-cascode OTA at the output common mode | at least 40 | 59.2 | dB | ff temp=125 vdd=1.62 | 59.2 | 65.638 | met |
| differential output range, centred on the output common mode, over which the incremental gain is at least 37 dB | at least 0.4 | 1.6911 | Vpp | ff temp=125 vdd=1.62 | 1.6911 | 2.5916 | met |
| lowest incremental differential gain over a 0.4 Vpp differential output range centred on the output common mode | at least 37 | 56.586 | dB | ff temp=125 vdd=1.62 | 56.586 | 60.033 | met |
| lowest incremental differential gain over a 0.6 Vpp differential output range, which covers the 0.46 Vpp that the first integrator reaches at d = 1 and -6 dBFS | at least 37 | 56.355 | dB | ff temp=125 vdd=1.62 | 56.355 | 60.033 | met |
| time from VDD reaching its corner value on a 1 us ramp until the bias current stays within 1% of its final value | at most 5 | 0.2843 | us | ss temp=-40 vdd=1.62 | 0.051 | 0.2843 | met |
| first integrator, fs = 20 MHz: time from the start of the integrating phase until the output stays within 0.1% of a 0.5 V differential step | at most 20 | 18.333 | ns | ss temp=-40 vdd=1.62 | 11.295 | 18.333 | met |
| second integrator, fs = 20 MHz: time from the start of the integrating phase until the output stays within 0.1% of a 0.5 V differential step | at most 20 | 20.585 | ns | ss temp=-40 vdd=1.62 | 13.516 | 20.585 | missed |
| average current into every supply pin of the first stage, clocked at fs = 20 MHz | at most 1.5 | 1.2048 | mA | ff temp=125 vdd=1.98 | 0.6094 | 1.2048 | met |
| behavioural SNDR of the Proposed I loop at -6 dBFS, d = 1, OSR 16, with the extracted integrator gain and DAC weights and the nominal binary output code | at least 85 |  | dB |  |  |  | not measured |
| the sndr row in a fixed-seed Monte Carlo of device and capacitor mismatch, every sample | at least 85 |  | dB |  |  |  | not measured |
| largest error of an extracted bit capacitance ratio (MiM and wiring to the common top plate) against the binary ratio of the netlist | at most 0.1 | 0.047443 | % | tt | 0.047443 | 0.047443 | met |
| the sndr row with inter-stage gain d = 4 | at least 85 |  | dB |  |  |  | not measured (stretch) |
| the sndr row with the kT/C noise of the drawn capacitors added at the run's temperature | at least 85 |  | dB |  |  |  | not measured (stretch) |
| the sndr row with the output code mapped through the DAC levels measured by the major-carry bench | at least 85 |  | dB |  |  |  | not measured (stretch) |
| charge-pump up and down current mismatch over a 0.4 to 1.4 V output | at most 5 |  | % |  |  |  | not measured (stretch) |
| time from VDD reaching its corner value on a 1 us ramp, every node starting at 0 V, until the core current stays within 1% of its final value | at most 5 | 0.1964 | us | ss temp=-40 vdd=1.62 | 0.0284 | 0.1964 | met |
| the OTA's share of settle_x1: in the first integrator's integrating phase with the kit's MiM capacitors, the time until the output stays within 0.1% of a 0.5 V differential step, the later of up and down | at most 15 | 14.388 | ns | ss temp=-40 vdd=1.62 | 3.226 | 14.388 | met |
| output common mode less VCM with CMFB held at the sink bias plus that difference, as the integrator's switched-capacitor CMFB holds it | at least -50, at most 50 | -5.55 | mV | ff temp=-40 vdd=1.62 | -5.55 | 0.28 | met |
| transconductance of the first OTA's input pair, at VCMI with the common-mode loop of the testbench closed | at least 2.2 | 2.3172 | mS | ss temp=-40 vdd=1.62 | 2.3172 | 3.2477 | met |
| differential DC gain of the second OTA at the output common mode | at least 40 | 58.27 | dB | ff temp=125 vdd=1.62 | 58.27 | 64.983 | met |
| differential output range, centred on the output common mode, over which the incremental gain is at least 37 dB; 0.244 Vpp is twice the 0.122 V peak of x2 that the behavioural model gives at d = 1 and -6 dBFS | at least 0.244 | 1.6884 | Vpp | ff temp=125 vdd=1.62 | 1.6884 | 2.5891 | met |
| lowest incremental differential gain of the second OTA over 0.244 Vpp centred on the output common mode | at least 37 | 53.258 | dB | ff temp=125 vdd=1.62 | 53.258 | 56.318 | met |
| the OTA's share of settle_x2: in the second integrator's integrating phase with the kit's MiM capacitors, the time until the output stays within 0.1% of a 0.5 V differential step, the later of up and down | at most 15 | 14.365 | ns | ss temp=-40 vdd=1.62 | 10.415 | 14.365 | met |
| output common mode less VCM of the second OTA, with CMFB held as for ota_cm | at least -50, at most 50 | -3.3 | mV | ff temp=-40 vdd=1.62 | -3.3 | 2.37 | met |
| transconductance of the second OTA's input pair | at least 0.75 | 0.9815 | mS | ss temp=27 vdd=1.62 | 0.9815 | 1.3466 | met |
| largest error of the first integrator's gain against a1 over ten output levels from -0.6 to 0.6 V differential, each a small input step from a held level, with the phase plan of the first stage | at least -1, at most 1 | -0.271 | % | tt temp=125 vdd=1.62 | -0.271 | 0.1508 | met |
| settled output common mode of the first integrator less VCM, with its own switched-capacitor CMFB, the larger of the ends of phi1 and phi2 | at least -50, at most 50 | -28.44 | mV | ff temp=-40 vdd=1.62 | -28.44 | -12.13 | met |
| largest error of the second integrator's gain against a2 over ten output levels from -0.6 to 0.6 V differential | at least -1, at most 1 | -0.5889 | % | ff temp=125 vdd=1.62 | -0.5889 | -0.0764 | met |
| settled output common mode of the second integrator less VCM, with its own switched-capacitor CMFB | at least -50, at most 50 | -32.28 | mV | ff temp=125 vdd=1.62 | -32.28 | -8.29 | met |
| time from the rise of P1 until the differential voltage that Cs2 samples from x1 stays within 0.1% of its final value, after a 0.5 V step of x1, the later of the two directions | at most 19.5 | 10.883 | ns | ss temp=-40 vdd=1.62 | 4.411 | 10.883 | met |
