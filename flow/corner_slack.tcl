# The stock metrics give each worst slack over both corners only.
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  utl::metric_float "timing__setup__ws__corner:$corner" $setup
  utl::metric_float "timing__hold__ws__corner:$corner" $hold
  puts "corner $corner: worst setup slack $setup ns, worst hold slack $hold ns"
}
