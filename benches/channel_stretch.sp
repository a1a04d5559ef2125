* channel stretch: 3 mV start harmonic, both start sides

.param jtarget=3m sides=2 prerun_only=0 dguess=0.05
.include benches/channel.inc

.end
