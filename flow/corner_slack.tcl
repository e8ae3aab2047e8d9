# ------------------------------------------------------------------------------
# flow/corner_slack.tcl    worst slack of each corner as metrics
# ------------------------------------------------------------------------------

# Add the worst slack of each corner to the metrics, because the stock final
# report gives only the worst over both corners.
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [worst_slack -max -corner $corner]
  utl::metric_float "timing__hold__ws__corner:$corner"  [worst_slack -min -corner $corner]
}
