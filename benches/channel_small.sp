* channel small metric: 10 mV start harmonic, both start sides

.param jtarget=10m sides=2 prerun_only=0 dguess=0.14
.include benches/channel.inc

.end
