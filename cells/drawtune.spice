* drawtune: one dither extremum-seeking channel, analog blocks and the logic drivers

.subckt drawtune vdd vss iref metric_p metric_n vpreset u dec
+ seq_az seq_az_clamp seq_strobe seq_up seq_down seq_preset
+ seq_sel0 seq_sel1 seq_sel2 seq_sel3 seq_sel4 seq_sel5
+ seq_step0 seq_step1 seq_step2 seq_step3 seq_tune0 seq_tune1 seq_tune2 seq_tune3
+ seq_level0 seq_level1 seq_level2 seq_level3

* LOGIC DRIVERS
* every sequencer output reaches the analog blocks through a kit buffer on vdd
Xdrv_az seq_az vss vss vdd vdd az sky130_fd_sc_hd__buf_1
Xdrv_az_clamp seq_az_clamp vss vss vdd vdd az_clamp sky130_fd_sc_hd__buf_1
Xdrv_strobe seq_strobe vss vss vdd vdd strobe sky130_fd_sc_hd__buf_1
Xdrv_up seq_up vss vss vdd vdd up sky130_fd_sc_hd__buf_1
Xdrv_down seq_down vss vss vdd vdd down sky130_fd_sc_hd__buf_1
Xdrv_preset seq_preset vss vss vdd vdd preset sky130_fd_sc_hd__buf_1
Xdrv_sel0 seq_sel0 vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1
Xdrv_sel1 seq_sel1 vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1
Xdrv_sel2 seq_sel2 vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_1
Xdrv_sel3 seq_sel3 vss vss vdd vdd sel3 sky130_fd_sc_hd__buf_1
Xdrv_sel4 seq_sel4 vss vss vdd vdd sel4 sky130_fd_sc_hd__buf_1
Xdrv_sel5 seq_sel5 vss vss vdd vdd sel5 sky130_fd_sc_hd__buf_1
Xdrv_step0 seq_step0 vss vss vdd vdd step0 sky130_fd_sc_hd__buf_1
Xdrv_step1 seq_step1 vss vss vdd vdd step1 sky130_fd_sc_hd__buf_1
Xdrv_step2 seq_step2 vss vss vdd vdd step2 sky130_fd_sc_hd__buf_1
Xdrv_step3 seq_step3 vss vss vdd vdd step3 sky130_fd_sc_hd__buf_1
Xdrv_tune0 seq_tune0 vss vss vdd vdd tune0 sky130_fd_sc_hd__buf_1
Xdrv_tune1 seq_tune1 vss vss vdd vdd tune1 sky130_fd_sc_hd__buf_1
Xdrv_tune2 seq_tune2 vss vss vdd vdd tune2 sky130_fd_sc_hd__buf_1
Xdrv_tune3 seq_tune3 vss vss vdd vdd tune3 sky130_fd_sc_hd__buf_1
Xdrv_level0 seq_level0 vss vss vdd vdd level0 sky130_fd_sc_hd__buf_1
Xdrv_level1 seq_level1 vss vss vdd vdd level1 sky130_fd_sc_hd__buf_1
Xdrv_level2 seq_level2 vss vss vdd vdd level2 sky130_fd_sc_hd__buf_1
Xdrv_level3 seq_level3 vss vss vdd vdd level3 sky130_fd_sc_hd__buf_1

* BLOCKS
Xbias vdd vss iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Xosc vdd vss ib_osc sel0 sel1 sel2 sel3 sel4 sel5 hold ref refb oscillator
Xmul vdd vss ib_mul metric_p metric_n ref refb product_p product_n multiplier
Xlpf vdd vss ib_lpf product_p product_n tune0 tune1 tune2 tune3 gradient_p gradient_n lowpass
Xcmp vdd vss ib_cmp gradient_p gradient_n az az_clamp strobe dec comparator
Xcp vdd vss ib_cp up down step0 step1 step2 step3 preset vpreset hold charge_pump
Xbuf vdd vss ib_buf hold u buffer

* WIRE ESTIMATES
* block-to-block routes of about 200 um each
Cw_hold hold vss 20f
Cw_ref ref vss 15f
Cw_refb refb vss 15f
Cw_product_p product_p vss 15f
Cw_product_n product_n vss 15f
Cw_gradient_p gradient_p vss 15f
Cw_gradient_n gradient_n vss 15f
Cw_u u vss 20f

.ends drawtune
