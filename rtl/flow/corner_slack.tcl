# Slack by corner
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -corner $corner -max]
  utl::metric_float "timing__hold__ws__corner:$corner" [sta::worst_slack -corner $corner -min]
}
