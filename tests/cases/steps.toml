# ------------------------------------------------------------------------------
# steps.toml  rows of the step sweep's tests
# ------------------------------------------------------------------------------
[[spec]]
name   = "settling"
figure = "settle.error_pct"
max    = 0.1
unit   = "%"

[[spec]]
name   = "boost_off"
figure = "settle.boost_off_ns"
max    = 20
unit   = "ns"
