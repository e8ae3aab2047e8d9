# ------------------------------------------------------------------------------
# case.toml    configuration of the crossing tests
# ------------------------------------------------------------------------------

include = "tests/cases/crossings/case.limits.toml"

# Same settings as the crossing ff_hot_rwcw
[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "wcs"
cap     = "wcs"
hbt     = "wcs"

[[spec]]
name    = "gain_top_crossed"
figure  = "ac.gain_top_db"
min     = 28
unit    = "dB"
corners = ["ff_hot_low"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
