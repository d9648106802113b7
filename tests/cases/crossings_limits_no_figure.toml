[[spec]]
name = "ota_step"
max = 15
