include = "tests/cases/crossings_included.toml"

[library]
cells = ["ota"]

[[bench]]
name = "ota_step"
command = "tclsh bench/ota/ota.tcl step ota"

[[spec]]
name = "ota_step"
figure = "ota_step.step_ns"
max = 15
unit = "ns"
at = {temp = [-40, 27, 125], vdd = [1.62, 1.98]}

[[spec]]
name = "ota_cm"
figure = "ota_ac.cm_offset_mv"
min = -50
max = 50
unit = "mV"
