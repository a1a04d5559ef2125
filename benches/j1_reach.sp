* J1 reach: the channel's pre-runs for J1 = 50 mV from both start sides, with no closed loop

.param jtarget=50m sides=2 prerun_only=1 dguess=1
.include benches/channel.inc

.end
