include = "tests/cases/datasheet/demo.limits.toml"

[library]
cells = ["hazwake_pass"]

[[spec]]
name = "model_agreement"
figure = "model.wake_error_pct"
min = 0
max = 10
unit = "%"
corners = ["tt"]

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
stretch = true
