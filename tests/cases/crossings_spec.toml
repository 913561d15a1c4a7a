# ============================================================================
# crossings_spec.toml    Configuration for the crossings table tests
# ============================================================================

include = "tests/cases/crossings_limits.toml"

[[spec]]
name   = "lo_swing"
figure = "calibrate.lo_swing_v"
min    = 0.42
unit   = "V"

[[spec]]
name    = "power"
figure  = "calibrate.power_mw"
max     = 8
unit    = "mW"
corners = ["tt"]
