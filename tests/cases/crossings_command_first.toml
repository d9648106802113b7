[[bench]]
command = "tclsh bench/ota/ota.tcl ac ota"
name = "ota_ac"
