# ------------------------------------------------------------------------------
# mismatch.toml  rows of the mismatch runs' tests
# ------------------------------------------------------------------------------
[[spec]]
name   = "boost_iq"
figure = "idle.boost_pct"
max    = 5
unit   = "%"

[[spec]]
name    = "boost_iq_mismatch"
figure  = "idle.boost_pct"
max     = 5
unit    = "%"
samples = 20
corners = ["typ"]

[[spec]]
name   = "vsw_low_band"
figure = "idle.vsw_min_v"
min    = 0.5
max    = 0.7
unit   = "V"

[[spec]]
name    = "boost_iq_hot"
figure  = "idle.boost_pct"
max     = 5
unit    = "%"
corners = ["fast"]
at      = {temp = 85}

[[spec]]
name   = "settling"
figure = "settle.error_pct"
max    = 0.1
unit   = "%"
