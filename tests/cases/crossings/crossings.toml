# ------------------------------------------------------------------------------
# crossings.toml    three crossings for the crossing tests
# ------------------------------------------------------------------------------

[[crossing]]
name    = "ss_cold_rbcb"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "bcs"
cap     = "bcs"

[[crossing]]
name    = "ff_hot_rwcw"
process = "ff"
vdd     = 1.08
temp    = 85
res     = "wcs"
cap     = "wcs"

[[crossing]]
name    = "tt_hot_rbcw"
process = "tt"
vdd     = 1.08
temp    = 85
res     = "bcs"
cap     = "wcs"
