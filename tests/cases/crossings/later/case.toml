# ------------------------------------------------------------------------------
# case.toml    the test configuration with a later mode and bench
# ------------------------------------------------------------------------------

include = "tests/cases/crossings/case.toml"

# Added after the runs in runs/ were made
[[spec]]
name   = "gain_top_dcoc"
figure = "ac.gain_top_db"
min    = 28
unit   = "dB"
at     = {dcoc = 1}

[[spec]]
name   = "dcoc_offset"
figure = "dcoc.offset_mv"
max    = 5
unit   = "mV"

[[bench]]
name = "dcoc"
deck = "benches/dcoc.sp"
