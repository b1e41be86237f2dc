include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "osc_gain"
figure = "osc.kvco_mhz_per_v"
min = 110
max = 220

# A crossing row, which the datasheet's corner columns leave out
[[spec]]
name = "band_low_edge_cold"
figure = "osc.fmin_mhz"
max = 3900
at = {temp = [-40]}
