* channel small metric in one mismatch sample: 10 mV start harmonic, lower start side

.param jtarget=10m sides=1 prerun_only=0 dguess=0.14
.include benches/channel.inc

.end
