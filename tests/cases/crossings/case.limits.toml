# ------------------------------------------------------------------------------
# case.limits.toml    locked rows of the crossing tests
# ------------------------------------------------------------------------------

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[spec]]
name   = "gain_top"
figure = "ac.gain_top_db"
min    = 28
unit   = "dB"

[[spec]]
name   = "bandwidth"
figure = "ac.bw_min_mhz"
min    = 450
unit   = "MHz"

[[spec]]
name    = "bandwidth_stretch"
figure  = "ac.bw_min_mhz"
min     = 700
unit    = "MHz"
stretch = true

[[spec]]
name   = "hd3_top"
figure = "hd3.hd3_top_dbc"
max    = -40
unit   = "dBc"

[[spec]]
name   = "noise"
figure = "noise.vn_in_nv"
max    = 5
unit   = "nV/rtHz"
