# ------------------------------------------------------------------------------
# summary.toml   test configuration of summary.py
# ------------------------------------------------------------------------------

include = "tests/cases/summary.limits.toml"

[[spec]]
name    = "peak_slow_cold"
figure  = "zap.peak_v"
max     = 8.67
unit    = "V"
corners = ["slow_cold"]
reason  = "the recorded figure differs by corner"

[[spec]]
name   = "peak_27c"
figure = "zap.peak_v"
max    = 8.19
unit   = "V"
at     = {temp = 27, vneg = -3.3}

[[spec]]
name    = "hd2"
figure  = "zap.hd2_dbc"
max     = -70
unit    = "dBc"
stretch = true
