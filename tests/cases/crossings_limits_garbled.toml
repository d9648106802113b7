[[spec]]
name = "ota_step"
figure = "ota_step.step_ns"
max = 1S
