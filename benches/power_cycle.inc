.include cells/bias.spice
.include cells/oscillator.spice
.include cells/charge_pump.spice
.include cells/buffer.spice

* SCHEDULE
* Every ramp takes 10 us. With cycles = 2 the supply and the reference fall after on, stay at zero
* for off and come back at back, the start of the last ramp. A single ramp moves the fall past the
* end of the run. preset is released 0.8975 ms after the start of the last ramp, where the sequencer
* releases it after reset.
.param fall={cycles > 1 ? 10u + on : 1} back={cycles > 1 ? fall + 10u + off : 0}
.param release={back + 0.8975m}
.csparam vdd_v = {vdd}
.csparam vpreset_v = {vpreset}
.csparam back_v = {back}
.csparam release_v = {release}
.csparam cycles_v = {cycles}

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 10u {vdd} {fall} {vdd} {fall + 10u} 0 {back} 0 {back + 10u} {vdd})
Iref 0 iref pwl(0 100n {fall} 100n {fall + 10u} 0 {back} 0 {back + 10u} 100n)
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vmul ib_mul vdd 0
Vlpf ib_lpf vdd 0
Vcmp ib_cmp vdd 0

* SELECT LINES
* sel0 throughout
Xbuf0 vdd 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
Xbuf1 0 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
Xbuf2 0 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
Xbuf3 0 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_1
Xbuf4 0 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_1
Xbuf5 0 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_1

* CHARGE PUMP CONTROLS
* No steps are taken. preset is held through the dip, as reset holds it in the channel.
Vpreset_in preset_in 0 pwl(0 0 10u {vdd} {release} {vdd} {release + 1u} 0)
Xbuf_up 0 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
Xbuf_down 0 0 0 vdd vdd down sky130_fd_sc_hd__buf_1
Xbuf_step0 0 0 0 vdd vdd step0 sky130_fd_sc_hd__buf_1
Xbuf_step1 vdd 0 0 vdd vdd step1 sky130_fd_sc_hd__buf_1
Xbuf_step2 0 0 0 vdd vdd step2 sky130_fd_sc_hd__buf_1
Xbuf_step3 0 0 0 vdd vdd step3 sky130_fd_sc_hd__buf_1
Xbuf_preset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
Vpreset vpreset 0 {vpreset}

* DEVICES UNDER TEST
Xosc vdd 0 ib_osc sel0 sel1 sel2 sel3 sel4 sel5 hold ref refb oscillator
Xpump vdd 0 ib_cp up down step0 step1 step2 step3 preset vpreset hold charge_pump
Xbuffer vdd 0 ib_buf hold u buffer

* PLANT INPUT
XCplant u 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRplant u 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1375

* REFERENCE LOAD
Cw_ref ref 0 30f
Cw_refb refb 0 30f

.save v(u) v(xpump.timer) v(xpump.late)

* gear for the squarer's nodes, as in the oscillator bench
.option method=gear klu

.control
set noaskquit
* The run starts from the operating point with the supply at 0 V, as the oscillator bench does.
tran 1u $&release_v 0 2u
meas tran u_peak max v(u) from=$&back_v to=$&release_v
let excursion_mv = 1e3*(u_peak - vpreset_v)
echo "excursion_mv = $&excursion_mv"

* CLAMP RELEASE
let half = vdd_v/2
let clamp_end = -1
meas tran clamp_end when v(xpump.late)=$&half rise=1 td=$&back_v
if clamp_end < back_v
  echo "error: the start-up clamp never lets go"
  quit 1
end
let clamp_ms = 1e3*(clamp_end - back_v)
echo "clamp_ms = $&clamp_ms"

* TIMER AT THE RETURN
if cycles_v > 1
  meas tran timer_back find v(xpump.timer) at=$&back_v
  let timer_mv = 1e3*timer_back
  echo "timer_mv = $&timer_mv"
end
.endc
