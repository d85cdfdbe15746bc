kind = "models"

[[spec]]
name = "wake_up"
figure = "wake.t_wake_us"
max = 80
unit = "us"
about = "EN rising to VOUT within 1%"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
