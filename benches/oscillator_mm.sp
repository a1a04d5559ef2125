* oscillator in one mismatch sample: start-up, dither frequency and amplitude, reference phase

* The schedule of the oscillator bench, shortened to keep 20 samples within about 9 CPU minutes.
* sel0 runs for the start-up and the first 1.0 ms, so that the amplitude is read well after the
* charge pump's start-up clamp lets go of hold, then every other code for 0.3 ms (2.8 periods at
* tt). After preset is released at 2.51 ms, sel0 and the other codes run for 0.3 ms each. Both
* preset states are kept because preset shifts every lag by a few degrees and a mismatch shift can
* add to either state's error.
.param steady=0.51m settled=1.01m window=0.3m rest=0.3m states=2
.include benches/oscillator.inc

.end
