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
name = "driver_low_level"
figure = "driver_edge.rdr_error_mv"
max = 10
unit = "mV"
