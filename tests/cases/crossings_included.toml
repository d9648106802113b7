kind = "analog"

[[spec]]
name = "gm1"
figure = "ota_ac.gm_ms"
min = 2.2
unit = "mS"
