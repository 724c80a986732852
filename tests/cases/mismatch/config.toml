# ==============================================================================
# config.toml                mismatch record test configuration
# ==============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {vthl = 0.85, vthh = 0.95}

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.71
temp    = -20
params  = {vthl = 0.85, vthh = 0.95}

[[spec]]
name      = "offset_mismatch"
figure    = "offset.offset_mv"
samples   = 20
statistic = "3sigma"

[[spec]]
name      = "comparator_hi_mismatch"
figure    = "comparator.cmp_hi_offset_mv"
samples   = 10
statistic = "3sigma"

[[spec]]
name      = "comparator_lo_mismatch"
figure    = "comparator.cmp_lo_offset_mv"
samples   = 10
statistic = "3sigma"

[[spec]]
name      = "selftest_zero_window"
figure    = "selftest.step_zero_v"
min       = 0.865
max       = 0.935
samples   = 10
statistic = "3sigma"

[[spec]]
name    = "selftest_mismatch"
figure  = "selftest.ok"
min     = 1
samples = 10
