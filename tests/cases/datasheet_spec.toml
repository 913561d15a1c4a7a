# ============================================================================
# datasheet_spec.toml    Configuration for the datasheet tests
# ============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -20
res     = "low"
cap     = "low"

[[spec]]
name   = "startup_time"
figure = "startup.t90_ns"
max    = 100
unit   = "ns"
about  = "extracted core: enable at full code to 90% of final amplitude"

[[spec]]
name      = "amplitude_mismatch"
figure    = "calibrate.amp_diff_v"
min       = 0.48
max       = 0.72
unit      = "V"
samples   = 10
statistic = "3sigma"
about     = "whole circuit, transistors: calibrated amplitude, mean and three sigma of mismatch"

[[spec]]
name    = "power"
figure  = "calibrate.power_mw"
max     = 8
unit    = "mW"
corners = ["tt"]
about   = "whole circuit, transistors: supply power after calibration"

[[spec]]
name   = "band_low"
figure = "band.f_low_ghz"
max    = 2.40
unit   = "GHz"
about  = "extracted core: frequency at the highest band code, full tail code"

[[spec]]
name   = "band_high"
figure = "band.f_high_ghz"
min    = 2.48
unit   = "GHz"
about  = "extracted core: frequency at band code 0, full tail code"

[[spec]]
name   = "phase_noise"
figure = "model.pn_1mhz_dbc"
max    = -110
unit   = "dBc/Hz"
about  = "model estimate: phase noise at 1 MHz offset"

[[spec]]
name    = "phase_noise_typ"
figure  = "model.pn_1mhz_dbc"
max     = -116
unit    = "dBc/Hz"
corners = ["tt"]
stretch = true
about   = "model estimate: phase noise at 1 MHz offset, stretch goal"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["tt"]
about   = "RTL: failed checks of the self-checking bench"

[[spec]]
name   = "tune_overlap"
figure = "tune.overlap_min_mhz"
min    = 15
unit   = "MHz"
about  = "whole analog part, transistors: smallest overlap of adjacent band codes"

[[spec]]
name   = "tune_coverage"
figure = "tune.cover_margin_mhz"
min    = 0
unit   = "MHz"
about  = "whole analog part, transistors: margin of the union of the ranges over 2.390 GHz to 2.490 GHz"

[[spec]]
name   = "kvco_max"
figure = "tune.kvco_max_mhz_per_v"
max    = 150
unit   = "MHz/V"
about  = "whole analog part, transistors: largest KVCO of any band code"

[[spec]]
name      = "amplitude_tuned_low"
figure    = "calibrate.amp_tuned_low_v"
min       = 0.48
max       = 0.72
unit      = "V"
samples   = 10
statistic = "3sigma"
about     = "whole circuit, transistors: calibrated amplitude with VTUNE stepped to 0.2 V"

[[spec]]
name      = "amplitude_tuned_high"
figure    = "calibrate.amp_tuned_high_v"
min       = 0.48
max       = 0.72
unit      = "V"
samples   = 10
statistic = "3sigma"
about     = "whole circuit, transistors: calibrated amplitude with VTUNE stepped to 1.6 V"
