# ============================================================================
# crossings_limits.toml    Rows for the crossings table tests
# ============================================================================

[[spec]]
name   = "startup_time"
figure = "startup.t90_ns"
max    = 100
unit   = "ns"

[[spec]]
name    = "amplitude_typ"
figure  = "calibrate.amp_diff_v"
min     = 0.5
max     = 0.7
unit    = "V"
corners = ["tt"]

[[spec]]
name   = "amplitude_corners"
figure = "calibrate.amp_diff_v"
min    = 0.48
max    = 0.72
unit   = "V"

[[spec]]
name      = "amplitude_mismatch"
figure    = "calibrate.amp_diff_v"
min       = 0.4
max       = 0.8
samples   = 10
statistic = "3sigma"
