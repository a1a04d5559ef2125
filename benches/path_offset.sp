* path offset: multiplier, lowpass and auto-zeroed comparator, trip amplitude of a metric tone

.include cells/bias.spice
.include cells/multiplier.spice
.include cells/lowpass.spice
.include cells/comparator.spice

* PATH
Xmul vdd 0 ib_mul metric_p metric_n ref refb product_p product_n multiplier
Xlpf vdd 0 ib_lpf product_p product_n tune0 low low low gradient_p gradient_n lowpass
Xcmp vdd 0 ib_cmp gradient_p gradient_n az az_clamp strobe dec comparator

.include benches/path_offset.inc

.end
