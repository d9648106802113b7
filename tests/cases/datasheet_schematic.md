| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| open-loop gain | at least 40 | 42 | dB | ss temp=-40 vdd=1.62 | 42 | 45 | met on the schematic |
| settling time | at most 20 | 21.5 | ns | ss temp=125 vdd=1.62 | 18 | 21.5 | missed |
| output common mode | at least -50, at most 50 | -30 | mV | ff temp=-40 vdd=1.98 | -30 | 20 | met |
| behavioural SNDR | at least 85 |  | dB |  |  |  | not measured |
| SNDR in a Monte Carlo | at least 85 | 80 | dB | tt sample 3 | 80 | 90 | missed |
| SNDR at d = 4 | at least 85 |  | dB |  |  |  | not measured (stretch) |
