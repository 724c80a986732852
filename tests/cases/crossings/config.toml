# ==============================================================================
# config.toml                crossing record test configuration
# ==============================================================================

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.71
temp    = 85
res     = "high"
cap     = "high"
params  = {vthl = 0.85, vthh = 0.95}

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.89
temp    = -20
res     = "low"
cap     = "low"
params  = {vthl = 0.85, vthh = 0.95}

[[spec]]
name   = "ota_gain"
figure = "ota_dc.gain_min_db"
min    = 60

[[spec]]
name   = "settling"
figure = "settling.settle_us"
max    = 2.0
at     = {cs = ["1p", "5p"]}

[[spec]]
name   = "psr_ripple"
figure = "psr.error_mv"
max    = 0.2

[[spec]]
name   = "psr_gain"
figure = "psr.gain_db"
max    = -50
