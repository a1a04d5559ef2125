* path offset with mismatch in the comparator alone, the other two blocks held without

.include cells/bias.spice
.include cells/multiplier.spice
.include cells/lowpass.spice
.include cells/comparator.spice
.include benches/quiet.inc

* PATH
Xmul vdd 0 ib_mul metric_p metric_n ref refb product_p product_n quiet_multiplier
Xlpf vdd 0 ib_lpf product_p product_n tune0 low low low gradient_p gradient_n quiet_lowpass
Xcmp vdd 0 ib_cmp gradient_p gradient_n az az_clamp strobe dec comparator

.include benches/path_offset.inc

.end
