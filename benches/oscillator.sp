* oscillator start-up and settling, dither frequency and amplitude, reference phase for every sel code

* sel0 for the start-up and the first 1.2 ms, then every other code for 0.4 ms. After preset is
* released at 3.21 ms, sel0 runs for 0.6 ms and the other codes for 0.4 ms each.
.param steady=0.51m settled=1.21m window=0.4m rest=0.6m states=2
.include benches/oscillator.inc

.end
