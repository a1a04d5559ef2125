* supply dip with preset held: peak of u above vpreset after the supply returns, until preset is released

.param cycles=2 on=1m off=10m vpreset=0.65
.include benches/power_cycle.inc

.end
