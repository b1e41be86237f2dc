kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "band_low_edge"
figure = "osc.fmin_mhz"
max = 3900

[[spec]]
name = "band_high_edge"
figure = "osc.fmax_mhz"
min = 4100

[[spec]]
name = "reference_spur"
figure = "pump.spur_dbc"
max = -40

[[spec]]
name = "static_phase_error"
figure = "pump.static_error_ps"
max = 50
samples = 3
corners = ["tt", "slow_hot"]

[[spec]]
name = "duty_cycle"
figure = "buffer.duty_pct"
min = 47
max = 53
samples = 3
corners = ["tt", "slow_hot"]

[[spec]]
name = "loop_bandwidth"
figure = "gain.bandwidth_mhz"
min = 1.5
max = 4.5

[[spec]]
name = "phase_margin"
figure = "gain.phase_margin_deg"
min = 55

[[spec]]
name = "cold_start"
figure = "model.lock_time_us"
max = 20

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 1.5

[[spec]]
name = "random_jitter_stretch"
figure = "model.rj_ps"
max = 1.2
stretch = true

[[spec]]
name = "random_jitter_fallback"
figure = "model.rj_fallback_ps"
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 40
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "power_stretch"
figure = "loop.power_mw"
max = 30
stretch = true
corners = ["tt"]
reason = "typical only"

[[spec]]
name = "power_corners"
figure = "loop.power_mw"
stretch = true

[[spec]]
name = "power_fallback"
figure = "loop.power_fallback_mw"
stretch = true
