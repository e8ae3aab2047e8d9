# ------------------------------------------------------------------------------
# other.toml    a second configuration with a bench of its own
# ------------------------------------------------------------------------------

include = "tests/cases/crossings/case.limits.toml"

[[spec]]
name   = "copy_accuracy"
figure = "bias.copy_err_pct"
max    = 3
unit   = "%"

[[bench]]
name = "bias"
deck = "benches/bias.sp"
