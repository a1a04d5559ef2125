* power: whole channel with the synthesised sequencer in kit cells, u near 0.9 V

.include cells/drawtune.spice
.include benches/plant.spice
.include build/rtl/sequencer_gates.spice

.csparam vdd_v = {vdd}

* SOLVER
* reltol 3e-3 and a 10 pA abstol cut the run time by a third, and over the first 2 ms of a lock at
* tt u agreed within 2 mV with gear integration at default tolerances. Without rshunt these runs
* stopped on a too small time step in the comparator's latch and hold nodes at 1.6 to 2.9 ms. The
* 1 TOhm shunts leak 1 pA a node, 0.2 mV/ms on the 5 pF hold node.
* KLU ran this deck in 252 s of CPU instead of 464 s with the same power within 1%, because the
* gate netlist makes the matrix large and sparse.
.option reltol=3e-3 abstol=1e-11 rshunt=1e12 klu

* SUPPLY, REFERENCE AND CLOCK
* the bench reference and the plant's own references are excluded from the figure
vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref 100n
Vclk clk_src 0 pulse(0 {vdd} 22.5u 100n 100n 12.4u 25u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 30u 0 30.1u {vdd})
Rrst rst_src rst_n 1k
Vlow pin_low 0 0
Vhigh pin_high 0 {vdd}
Vpreset vpreset 0 0.9

* LOGIC
* phase_sel 00, phase_inv 0, gain 01, lpf_tune 00, level 00
Xsequencer vdd 0 clk rst_n dec pin_low pin_low pin_low pin_low pin_high pin_low pin_low pin_low pin_low
+ az az_clamp strobe up down preset sel5 sel4 sel3 sel2 sel1 sel0
+ step3 step2 step1 step0 tune3 tune2 tune1 tune0 level3 level2 level1 level0 sequencer_gates

* CHANNEL AND PLANT
Xdut vdd 0 iref metric_p metric_n vpreset u dec
+ az az_clamp strobe up down preset sel0 sel1 sel2 sel3 sel4 sel5
+ step0 step1 step2 step3 tune0 tune1 tune2 tune3 level0 level1 level2 level3 drawtune
Xplant u metric_p metric_n 0 plant divider=0.9

.save i(vdd) v(u) v(preset)

.control
set noaskquit
tran 1u 1.4m 0 2u
meas tran isupply avg i(vdd) from=1.0m to=1.4m
meas tran umean avg v(u) from=1.0m to=1.4m
let power_uw = -isupply*vdd_v*1e6
let u_mv = umean*1000
echo "u_mean_mv = $&u_mv"
echo "power_uw = $&power_uw"
.endc

.end
