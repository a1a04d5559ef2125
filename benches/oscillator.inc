.include cells/bias.spice
.include cells/oscillator.spice
.include cells/charge_pump.spice
.include cells/buffer.spice

* SCHEDULE
* sel0 runs with preset asserted until settled, then every other code for one window. preset is
* released at the end of sel5, sel0 runs for rest, and the other codes follow again. A deck with
* states = 1 stops at the release.
.param release={settled + 5*window} released={release + rest} vpreset=0.65
.csparam vdd_v = {vdd}
.csparam vpreset_v = {vpreset}
.csparam steady_v = {steady}
.csparam settled_v = {settled}
.csparam window_v = {window}
.csparam released_v = {released}
.csparam states_v = {states}
.csparam stop_v = {states > 1 ? released + 5*window : release}

* SUPPLY AND REFERENCE
* The supply ramps from 0 V in 10 us and the ramp end is time zero of every figure.
vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref 100n
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vmul ib_mul vdd 0
Vlpf ib_lpf vdd 0
Vcmp ib_cmp vdd 0

* SELECT LINES
Vsel0 sel0_in 0 pwl(0 0 10u {vdd} {settled} {vdd} {settled + 1u} 0
+ {release} 0 {release + 1u} {vdd} {released} {vdd} {released + 1u} 0)
Vsel1 sel1_in 0 pwl(0 0 {settled} 0 {settled + 1u} {vdd} {settled + window} {vdd} {settled + window + 1u} 0
+ {released} 0 {released + 1u} {vdd} {released + window} {vdd} {released + window + 1u} 0)
Vsel2 sel2_in 0 pwl(0 0 {settled + window} 0 {settled + window + 1u} {vdd}
+ {settled + 2*window} {vdd} {settled + 2*window + 1u} 0
+ {released + window} 0 {released + window + 1u} {vdd}
+ {released + 2*window} {vdd} {released + 2*window + 1u} 0)
Vsel3 sel3_in 0 pwl(0 0 {settled + 2*window} 0 {settled + 2*window + 1u} {vdd}
+ {settled + 3*window} {vdd} {settled + 3*window + 1u} 0
+ {released + 2*window} 0 {released + 2*window + 1u} {vdd}
+ {released + 3*window} {vdd} {released + 3*window + 1u} 0)
Vsel4 sel4_in 0 pwl(0 0 {settled + 3*window} 0 {settled + 3*window + 1u} {vdd}
+ {settled + 4*window} {vdd} {settled + 4*window + 1u} 0
+ {released + 3*window} 0 {released + 3*window + 1u} {vdd}
+ {released + 4*window} {vdd} {released + 4*window + 1u} 0)
Vsel5 sel5_in 0 pwl(0 0 {settled + 4*window} 0 {settled + 4*window + 1u} {vdd}
+ {release} {vdd} {release + 1u} 0
+ {released + 4*window} 0 {released + 4*window + 1u} {vdd})
Xbuf0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
Xbuf1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
Xbuf2 sel2_in 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
Xbuf3 sel3_in 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_1
Xbuf4 sel4_in 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_1
Xbuf5 sel5_in 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_1

* CHARGE PUMP CONTROLS
* No steps are taken.
Vpreset_in preset_in 0 pwl(0 0 10u {vdd} {release} {vdd} {release + 1u} 0)
Vstep1_in step1_in 0 pwl(0 0 10u {vdd})
Xbuf_up 0 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
Xbuf_down 0 0 0 vdd vdd down sky130_fd_sc_hd__buf_1
Xbuf_step0 0 0 0 vdd vdd step0 sky130_fd_sc_hd__buf_1
Xbuf_step1 step1_in 0 0 vdd vdd step1 sky130_fd_sc_hd__buf_1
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
* multiplier quad gates
Cw_ref ref 0 30f
Cw_refb refb 0 30f

.save v(hold) v(u) v(ref)

* Gear integration, because trapezoidal ringing on the squarer's femtofarad nodes gave
* false ref edges at ff_hot.
.option method=gear klu

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* traces for measure.py at 15 digits: at ff, 70 C with res and cap low a path offset run took
* 10 fs steps at a slot edge, which 10 digits wrote as equal times
set numdgt=15
* The run starts from the operating point with the supply at 0 V, as the channel benches do. The
* ring is then at rest, and hold is charged towards vpreset through the preset path, which is the
* harder start for the power-up excursion.
* The 2 us step cap leaves each ref edge uncertain by about 1 us, so the lag of one edge scatters
* by 3 to 5 degrees from period to period at tt.
tran 1u $&stop_v 0 2u
wrdata oscillator.txt hold u ref
if states_v > 1
  shell python3 $ROOT/benches/measure.py oscillator oscillator.txt $&vdd_v $&vpreset_v 10e-6 $&steady_v $&settled_v $&window_v $&released_v
else
  shell python3 $ROOT/benches/measure.py oscillator oscillator.txt $&vdd_v $&vpreset_v 10e-6 $&steady_v $&settled_v $&window_v
end
if $shellstatus > 0
  echo "error: the oscillator measurement failed"
  quit 1
end
.endc
