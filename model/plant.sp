* model plant: J(u) of the bench plant at divider 1

.include benches/plant.spice

Vsweep sweep 0 0.9
Xplant sweep plant_p plant_n 0 plant divider=1

.save v(plant_p) v(plant_n)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
dc vsweep 0.3 1.5 2m
let jdc = v(plant_p) - v(plant_n)
wrdata plant_dc.txt jdc
quit 0
.endc

.end
