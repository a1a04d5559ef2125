* supply ramp with preset asserted: peak of u above vpreset until preset is released

.param cycles=1 on=0 off=0 vpreset=0.65
.include benches/power_cycle.inc

.end
