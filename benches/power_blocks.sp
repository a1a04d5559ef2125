* power by block: the power deck with each block on its own supply branch

.include cells/bias.spice
.include cells/oscillator.spice
.include cells/multiplier.spice
.include cells/lowpass.spice
.include cells/comparator.spice
.include cells/charge_pump.spice
.include cells/buffer.spice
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
Xsequencer vdd_logic 0 clk rst_n dec pin_low pin_low pin_low pin_low pin_high pin_low pin_low pin_low pin_low
+ seq_az seq_az_clamp seq_strobe seq_up seq_down seq_preset seq_sel5 seq_sel4 seq_sel3 seq_sel2 seq_sel1 seq_sel0
+ seq_step3 seq_step2 seq_step1 seq_step0 seq_tune3 seq_tune2 seq_tune1 seq_tune0
+ seq_level3 seq_level2 seq_level1 seq_level0 sequencer_gates

* SUPPLY BRANCHES
* one 0 V source a block, so each block's own supply current is read
Vbias vdd vdd_bias 0
Vosc vdd vdd_osc 0
Vmul vdd vdd_mul 0
Vlpf vdd vdd_lpf 0
Vcmp vdd vdd_cmp 0
Vcp vdd vdd_cp 0
Vbuf vdd vdd_buf 0
Vdrivers vdd vdd_drivers 0
Vlogic vdd vdd_logic 0

* LOGIC DRIVERS
* the top cell's kit buffers, one for every sequencer output
Xdrv_az seq_az 0 0 vdd_drivers vdd_drivers az sky130_fd_sc_hd__buf_1
Xdrv_az_clamp seq_az_clamp 0 0 vdd_drivers vdd_drivers az_clamp sky130_fd_sc_hd__buf_1
Xdrv_strobe seq_strobe 0 0 vdd_drivers vdd_drivers strobe sky130_fd_sc_hd__buf_1
Xdrv_up seq_up 0 0 vdd_drivers vdd_drivers up sky130_fd_sc_hd__buf_1
Xdrv_down seq_down 0 0 vdd_drivers vdd_drivers down sky130_fd_sc_hd__buf_1
Xdrv_preset seq_preset 0 0 vdd_drivers vdd_drivers preset sky130_fd_sc_hd__buf_1
Xdrv_sel0 seq_sel0 0 0 vdd_drivers vdd_drivers sel0 sky130_fd_sc_hd__buf_1
Xdrv_sel1 seq_sel1 0 0 vdd_drivers vdd_drivers sel1 sky130_fd_sc_hd__buf_1
Xdrv_sel2 seq_sel2 0 0 vdd_drivers vdd_drivers sel2 sky130_fd_sc_hd__buf_1
Xdrv_sel3 seq_sel3 0 0 vdd_drivers vdd_drivers sel3 sky130_fd_sc_hd__buf_1
Xdrv_sel4 seq_sel4 0 0 vdd_drivers vdd_drivers sel4 sky130_fd_sc_hd__buf_1
Xdrv_sel5 seq_sel5 0 0 vdd_drivers vdd_drivers sel5 sky130_fd_sc_hd__buf_1
Xdrv_step0 seq_step0 0 0 vdd_drivers vdd_drivers step0 sky130_fd_sc_hd__buf_1
Xdrv_step1 seq_step1 0 0 vdd_drivers vdd_drivers step1 sky130_fd_sc_hd__buf_1
Xdrv_step2 seq_step2 0 0 vdd_drivers vdd_drivers step2 sky130_fd_sc_hd__buf_1
Xdrv_step3 seq_step3 0 0 vdd_drivers vdd_drivers step3 sky130_fd_sc_hd__buf_1
Xdrv_tune0 seq_tune0 0 0 vdd_drivers vdd_drivers tune0 sky130_fd_sc_hd__buf_1
Xdrv_tune1 seq_tune1 0 0 vdd_drivers vdd_drivers tune1 sky130_fd_sc_hd__buf_1
Xdrv_tune2 seq_tune2 0 0 vdd_drivers vdd_drivers tune2 sky130_fd_sc_hd__buf_1
Xdrv_tune3 seq_tune3 0 0 vdd_drivers vdd_drivers tune3 sky130_fd_sc_hd__buf_1
Xdrv_level0 seq_level0 0 0 vdd_drivers vdd_drivers level0 sky130_fd_sc_hd__buf_1
Xdrv_level1 seq_level1 0 0 vdd_drivers vdd_drivers level1 sky130_fd_sc_hd__buf_1
Xdrv_level2 seq_level2 0 0 vdd_drivers vdd_drivers level2 sky130_fd_sc_hd__buf_1
Xdrv_level3 seq_level3 0 0 vdd_drivers vdd_drivers level3 sky130_fd_sc_hd__buf_1

* BLOCKS
* as in the top cell, with its wire estimates
Xbias vdd_bias 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Xosc vdd_osc 0 ib_osc sel0 sel1 sel2 sel3 sel4 sel5 hold ref refb oscillator
Xmul vdd_mul 0 ib_mul metric_p metric_n ref refb product_p product_n multiplier
Xlpf vdd_lpf 0 ib_lpf product_p product_n tune0 tune1 tune2 tune3 gradient_p gradient_n lowpass
Xcmp vdd_cmp 0 ib_cmp gradient_p gradient_n az az_clamp strobe dec comparator
Xcp vdd_cp 0 ib_cp up down step0 step1 step2 step3 preset vpreset hold charge_pump
Xbuf vdd_buf 0 ib_buf hold u buffer
Cw_hold hold 0 20f
Cw_ref ref 0 15f
Cw_refb refb 0 15f
Cw_product_p product_p 0 15f
Cw_product_n product_n 0 15f
Cw_gradient_p gradient_p 0 15f
Cw_gradient_n gradient_n 0 15f
Cw_u u 0 20f
Xplant u metric_p metric_n 0 plant divider=0.9

.save i(vdd) i(vbias) i(vosc) i(vmul) i(vlpf) i(vcmp) i(vcp) i(vbuf) i(vdrivers) i(vlogic) v(u)

.control
set noaskquit
tran 1u 1.4m 0 2u
meas tran isupply avg i(vdd) from=1.0m to=1.4m
meas tran umean avg v(u) from=1.0m to=1.4m
let power_uw = -isupply*vdd_v*1e6
let u_mv = umean*1000
echo "u_mean_mv = $&u_mv"
echo "power_uw = $&power_uw"
foreach block vbias vosc vmul vlpf vcmp vcp vbuf vdrivers vlogic
* a failed meas keeps the previous block's value, so each starts from an impossible 1 A
  let iblock = 1
  meas tran iblock avg i($block) from=1.0m to=1.4m
  if iblock = 1
    echo "error: no supply current for $block"
    quit 1
  end
  let block_na = iblock*1e9
  let block_uw = iblock*vdd_v*1e6
  echo "$block: $&block_na nA, $&block_uw uW"
end
.endc

.end
