* channel lock: 50 mV start harmonic, both start sides

.param jtarget=50m sides=2 prerun_only=0 dguess=0.75
.include benches/channel.inc

.end
