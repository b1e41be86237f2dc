kind = "models"
kit = "sky130"

# CORNERS

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 110
res = "high"
cap = "high"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.98
temp = -30
res = "low"
cap = "low"

[[spec]]
name = "band_low_edge"
figure = "osc.fmin_mhz"
max = 3_900
unit = "MHz"
about = "lowest frequency of the 16 bands # over the pump's window"
