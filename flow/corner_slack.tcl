# ------------------------------------------------------------------------------
# flow/corner_slack.tcl    worst slack of each corner as metrics
# ------------------------------------------------------------------------------

# The stock final report gives only the worst slack over both corners, so
# each corner's own is added to the metrics after extraction.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -max -corner $corner]
  utl::metric_float "timing__hold__ws__corner:$corner"  [worst_slack -min -corner $corner]
}
