comparator input offset with and without auto-zero, found by ramps up and down

.include cells/bias.spice
.include cells/comparator.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 100n
xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias

* INPUT RAMPS
* Raw ramp from 0.1 to 1.7 ms with every switch idle, then the slots run from 2 ms and the
* residual ramp moves 0.5 mV a decision from 2.3 ms. The residual ramp spans +-8 mV because the
* up trip lies near -7 mV at ff_hot.
vdiff diff 0 PWL(0 0 0.1m -10m 0.9m 10m 1.7m -10m 2.0m -8m 2.3m -8m 3.9m 8m 5.5m -8m)
ecm_p source_p 0 vol = '0.9 + v(diff) / 2'
ecm_n source_n 0 vol = '0.9 - v(diff) / 2'

* LOWPASS OUTPUT IMPEDANCE
* 48 MOhm and 170 fF a side, as the lowpass output drives the comparator in the channel (8 us).
* The charge that the input switches move at every auto-zero edge then stays on in_p and in_n
* as long as in the channel. The trips are read on diff, ahead of this impedance, so that charge
* counts in the residual. The ramps run 25 and 10 uV/us, so the delay of about 15 us
* shifts the up and down trips by about 0.4 and 0.15 mV in opposite directions, and their mean
* cancels it.
rsource_p source_p in_p 48Meg
rsource_n source_n in_n 48Meg
cfilter_p in_p 0 170f
cfilter_n in_n 0 170f

* SLOT CLOCKS
* S0 az and az_clamp, S1 az, S2 idle, S3 strobe, 12.5 us a slot
* The 2 ns source edges set breakpoints, so ngspice takes short steps through every
* buffer edge, as it does behind the sequencer bridges in the channel decks.
vaz az_source 0 PULSE(0 {vdd} 2m 2n 2n 25u 50u)
vclamp clamp_source 0 PULSE(0 {vdd} 2m 2n 2n 12.5u 50u)
vstrobe strobe_source 0 PULSE(0 {vdd} 2.0375m 2n 2n 12.5u 50u)
xbuf_az az_source 0 0 vdd vdd az sky130_fd_sc_hd__buf_1
xbuf_clamp clamp_source 0 0 vdd vdd az_clamp sky130_fd_sc_hd__buf_1
xbuf_strobe strobe_source 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_1

xcmp vdd 0 ib_cmp in_p in_n az az_clamp strobe dec comparator

* LOGIC LOAD
xload dec 0 0 vdd vdd dec_logic sky130_fd_sc_hd__buf_1

* KLU solves the sparse matrix instead of ngspice's own solver
.option klu

.save v(diff) v(dec) v(xcmp.out_p) v(xcmp.out_n) v(vdd)
.control
option noinit
tran 1u 5.5m
let input = v(diff)
let preamp = v(xcmp.out_p) - v(xcmp.out_n)
let half = v(vdd)[0] / 2

* RAW
* raw: preamp zero crossing on the idle ramp plus the auto-zeroed residual, which holds the second stage offset over the preamp gain
let raw_up_time = 0
let raw_down_time = 0
let raw_up = 1
let raw_down = 1
meas tran raw_up_time when preamp = 0 rise = 1 from = 0.1m to = 0.9m
meas tran raw_down_time when preamp = 0 fall = 1 from = 0.9m to = 1.7m
if raw_up_time = 0 or raw_down_time = 0
  echo "preamp output did not cross on the raw ramp"
  quit 1
end
meas tran raw_up find input at = raw_up_time
meas tran raw_down find input at = raw_down_time
if raw_up = 1 or raw_down = 1
  echo "raw trip inputs not found"
  quit 1
end
let preamp_offset = (raw_up + raw_down) / 2 * 1000

* RESIDUAL
let up_time = 0
let down_time = 0
let trip_up = 1
let trip_down = 1
meas tran up_time when v(dec) = $&half rise = 1 from = 2.3m to = 3.9m
meas tran down_time when v(dec) = $&half fall = 1 from = 3.9m to = 5.5m
if up_time = 0 or down_time = 0
  echo "no decision change on the residual ramp"
  quit 1
end
meas tran trip_up find input at = up_time
meas tran trip_down find input at = down_time
if trip_up = 1 or trip_down = 1
  echo "residual trip inputs not found"
  quit 1
end
let residual = (trip_up + trip_down) / 2 * 1000
let raw = preamp_offset + residual
echo "raw_mv = $&raw"
echo "residual_mv = $&residual"
quit 0
.endc
.end
