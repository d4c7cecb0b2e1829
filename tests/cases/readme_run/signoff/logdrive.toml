# README table test case: the rows and corners that the table reads, cut down from the project's configuration
include = "signoff/logdrive.limits.toml"

[[spec]]
name = "startup_margin"
figure = "startup.settle_us"
max = 3
unit = "us"

[[spec]]
name = "guard_fast"
figure = "reset_fast.guard_ns"
min = 5
unit = "ns"

[[spec]]
name = "guard_lp"
figure = "reset_lp.guard_ns"
min = 5
unit = "ns"

[[spec]]
name = "col_headroom_fast"
figure = "reset_fast.col_min_v"
min = 0.25
unit = "V"

[[spec]]
name = "col_headroom_lp"
figure = "reset_lp.col_min_v"
min = 0.25
unit = "V"

[[spec]]
name = "dark_step_tt"
figure = "log_response.dark_step_ratio"
min = 0.8
max = 1.2
corners = ["tt"]

[[spec]]
name = "mode_step_erdr"
figure = "mode_step.erdr_step_mv"
max = 40
unit = "mV"
stretch = true

[[spec]]
name = "bright_erdr"
figure = "bright_pixel.erdr_min_v"
min = 1.36
unit = "V"
stretch = true
