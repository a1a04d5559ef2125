# After the final report: the worst setup and hold slack at each corner, as metrics beside the
# flow's own worst over all corners (finish__timing__setup__ws__corner:slow and so on).
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -corner $corner -max]
    set hold [sta::worst_slack -corner $corner -min]
    utl::metric_float "timing__setup__ws__corner:$corner" $setup
    utl::metric_float "timing__hold__ws__corner:$corner" $hold
    puts "Worst slack at corner $corner: setup $setup, hold $hold"
}
