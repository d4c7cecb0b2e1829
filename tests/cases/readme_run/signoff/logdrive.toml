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

[[spec]]
name = "bright_sn"
figure = "bright_pixel.bright_sn_mv"
max = 10
unit = "mV"

[[spec]]
name = "bright_ripple"
figure = "bright_pixel.bright_ripple_mv"
max = 20
unit = "mV"

[[spec]]
name = "supply_fast_budget"
figure = "reset_fast.supply_ua"
max = 45
unit = "uA"
corners = ["tt"]

[[spec]]
name = "supply_lp_budget"
figure = "reset_lp.supply_ua"
max = 8
unit = "uA"
corners = ["tt"]

[[spec]]
name = "supply_lp_corners"
figure = "reset_lp.supply_ua"
max = 10
unit = "uA"

[[spec]]
name = "recovery_fast_margin"
figure = "reset_fast.erdr_recovery_ns"
max = 100
unit = "ns"

[[spec]]
name = "recovery_lp_margin"
figure = "reset_lp.erdr_recovery_ns"
max = 1000
unit = "ns"

[[spec]]
name = "model_unfitted"
figure = "model.unfitted_error_pct"
max = 20
unit = "%"

[[spec]]
name = "model_highlight"
figure = "model.highlight_erdr_mv"
max = 10
unit = "mV"
