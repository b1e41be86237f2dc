include = "tests/cases/crossings_limits.toml"

[library]
cells = ["bias", "core",
         "bank"]   # leaf blocks
schematic = 'circuits/{cell}.spice'

[[spec]]
name = "startup_knee_offset_slow_cold"
figure = "startup.knee_offset"
min = -1
max = 1
corners = ["slow_hot"]
at = {temp = [-40]}
reason = "the crossing where the \"first\" core did not start"

[[spec]]
name = "pfd_skew"
figure = "pfd.window_skew_ps"
stretch = true
