* model steps: charge-pump step per decision on the hold node, up and down

.include cells/bias.spice
.include cells/charge_pump.spice
.include cells/buffer.spice
.include benches/plant.spice

.param vstart=0.65

* SUPPLY AND BIAS
* the supply ramp ends at 10 us, as in the channel decks, so the start-up clamp times alike
vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref 100n
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vosc ib_osc vdd 0
Vmul ib_mul vdd 0
Vlpf ib_lpf vdd 0
Vcmp ib_cmp vdd 0
Vpreset vpreset 0 {vstart}

* CONTROLS
* preset until 0.6 ms, then 25 up pulses and 25 down pulses of one half clock every 50 us,
* gain code 1 (step1), each through a kit buffer as in the channel
Vpreset_src preset_src 0 pwl(0 0 10u {vdd} 0.6m {vdd} 0.602m 0)
Vup_src up_src 0 pulse(0 {vdd} 0.65m 2n 2n 12.5u 50u 25)
Vdown_src down_src 0 pulse(0 {vdd} 2.0m 2n 2n 12.5u 50u 25)
Vstep_src step_src 0 {vdd}
Xdrv_preset preset_src 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
Xdrv_up up_src 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
Xdrv_down down_src 0 0 vdd vdd down sky130_fd_sc_hd__buf_1
Xdrv_step1 step_src 0 0 vdd vdd step1 sky130_fd_sc_hd__buf_1
Xdrv_step0 0 0 0 vdd vdd step0 sky130_fd_sc_hd__buf_1
Xdrv_step2 0 0 0 vdd vdd step2 sky130_fd_sc_hd__buf_1
Xdrv_step3 0 0 0 vdd vdd step3 sky130_fd_sc_hd__buf_1

* HOLD NODE
* Cc joins hold to the ring's follower output, which is a low impedance at the step rate, so a
* capacitor of the same size to a fixed level stands in for the oscillator.
Xcp vdd 0 ib_cp up down step0 step1 step2 step3 preset vpreset hold charge_pump
XCc hold drive sky130_fd_pr__cap_mim_m3_1 w=47.8 l=47.8
Vdrive drive 0 1.0
Cw_hold hold 0 20f
Xbuf vdd 0 ib_buf hold u buffer
Xload u load_p load_n 0 plant divider=0.75
Cw_u u 0 20f

.option reltol=1e-3 klu
.save v(hold) v(u)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.5u 3.3m 0 1u
wrdata steps.txt hold u
quit 0
.endc

.end
