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

[[spec]]
name   = "gain_top_reference"
figure = "ac.gain_top_db"
min    = 28.5
max    = 30.5
unit   = "dB"
at     = {ibench = 0}

[[spec]]
name   = "hd3_top_reference"
figure = "hd3.hd3_top_dbc"
max    = -40
unit   = "dBc"
at     = {ibench = 0}

# The reference bench has no locked row
[[spec]]
name   = "reference_pin"
figure = "reference.pin_dev_pct"
max    = 1
unit   = "%"

[[spec]]
name      = "reference_iq_mismatch"
figure    = "reference.iq_err_pct"
max       = 0.5
unit      = "%"
samples   = 30
statistic = "sigma"
corners   = ["tt"]

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "hd3"
deck = "benches/hd3.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "reference"
deck = "benches/reference.sp"
