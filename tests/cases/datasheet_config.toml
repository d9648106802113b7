include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "settle"
command = "tclsh bench/stage1/settle.tcl"

[[spec]]
name = "settle"
figure = "settle.x1_ns"
max = 20
unit = "ns"
about = "settling time"
