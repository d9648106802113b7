kind = "analog"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 40
unit = "dB"
about = "open-loop gain"

[[spec]]
name = "cm"
figure = "ac.cm_mv"
min = -50
max = 50
unit = "mV"
about = "output common mode"

[[spec]]
name = "sndr"
figure = "sndr.sndr_db"
min = 85
unit = "dB"
about = "behavioural SNDR"

[[spec]]
name = "sndr_mc"
figure = "sndr.sndr_db"
min = 85
unit = "dB"
about = "SNDR in a Monte Carlo"
samples = 40

[[spec]]
name = "sndr_d4"
figure = "sndr.sndr_d4_db"
min = 85
unit = "dB"
about = "SNDR at d = 4"
stretch = true
