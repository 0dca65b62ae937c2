# ------------------------------------------------------------------------------
# summary.limits.toml   corners and rows of the summary.py test configuration
# ------------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 27
params  = {vneg = -3.3}

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 3.0
temp    = -40
params  = {vneg = -3.0}

[[spec]]
name   = "peak"
figure = "zap.peak_v"
max    = 7
unit   = "V"

[[spec]]
name    = "on_time"
figure  = "zap.on_ns"
min     = 500
unit    = "ns"
samples = 10
corners = ["typical", "slow_cold"]

[[spec]]
name   = "leak_hot"
figure = "zap.leak_na"
max    = 20
unit   = "nA"
at     = {temp = 85}

[[spec]]
name   = "ramp_peak"
figure = "ramp.peak_ua"
max    = 100
unit   = "uA"
