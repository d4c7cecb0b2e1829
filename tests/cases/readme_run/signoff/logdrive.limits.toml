# README table test case: the rows and corners that the table reads, cut down from the project's configuration
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "function_fast"
figure = "reset_fast.sn_level_v"
min = 1.36
max = 1.44
unit = "V"

[[spec]]
name = "function_lp"
figure = "reset_lp.sn_level_v"
min = 1.36
max = 1.44
unit = "V"

[[spec]]
name = "erdr_fast"
figure = "erdr_dc.erdr_fast_v"
min = 1.36
max = 1.44
unit = "V"

[[spec]]
name = "erdr_lp"
figure = "erdr_dc.erdr_lp_v"
min = 1.36
max = 1.44
unit = "V"

[[spec]]
name = "erdr_fast_mismatch"
figure = "erdr_dc.erdr_fast_v"
min = 1.36
max = 1.44
unit = "V"
samples = 30
statistic = "3sigma"
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "erdr_lp_mismatch"
figure = "erdr_dc.erdr_lp_v"
min = 1.36
max = 1.44
unit = "V"
samples = 30
statistic = "3sigma"
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "sn_reset_fast"
figure = "reset_fast.sn_error_mv"
max = 10
unit = "mV"

[[spec]]
name = "sn_reset_lp"
figure = "reset_lp.sn_error_mv"
max = 10
unit = "mV"

[[spec]]
name = "recovery_fast"
figure = "reset_fast.erdr_recovery_ns"
max = 200
unit = "ns"

[[spec]]
name = "recovery_lp"
figure = "reset_lp.erdr_recovery_ns"
max = 2000
unit = "ns"

[[spec]]
name = "psrr_dc"
figure = "psrr.psrr_dc_db"
min = 40
unit = "dB"

[[spec]]
name = "psrr_1mhz"
figure = "psrr.psrr_1mhz_db"
min = 20
unit = "dB"

[[spec]]
name = "psrr_1mhz_stretch"
figure = "psrr.psrr_1mhz_db"
min = 30
unit = "dB"
stretch = true

[[spec]]
name = "pm_fast"
figure = "loop.pm_fast_deg"
min = 45
unit = "deg"

[[spec]]
name = "pm_lp"
figure = "loop.pm_lp_deg"
min = 45
unit = "deg"

[[spec]]
name = "startup_fast"
figure = "startup.settle_fast_us"
max = 5
unit = "us"

[[spec]]
name = "startup_lp"
figure = "startup.settle_lp_us"
max = 5
unit = "us"

[[spec]]
name = "supply_fast"
figure = "reset_fast.supply_ua"
max = 100
unit = "uA"
corners = ["tt"]

[[spec]]
name = "supply_lp"
figure = "reset_lp.supply_ua"
max = 10
unit = "uA"
corners = ["tt"]

[[spec]]
name = "log_monotonic"
figure = "log_response.monotonic"
min = 1
stretch = true

[[spec]]
name = "log_slope"
figure = "log_response.slope_mv_per_decade"
unit = "mV/decade"
stretch = true

[[spec]]
name = "model_recovery"
figure = "model.recovery_error_pct"
max = 20
unit = "%"
