# ------------------------------------------------------------------------------
# other.toml    a second configuration with a bench of its own
# ------------------------------------------------------------------------------

include = "tests/cases/crossings/case.limits.toml"

[[bench]]
name = "bias"
deck = "benches/bias.sp"
