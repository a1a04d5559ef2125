comparator decisions at plus and minus 1 mV after auto-zero

.include cells/comparator.spice

* SUPPLY AND BIAS
* 10 nA, one unit of the bias block
vdd vdd 0 {vdd}
iref ibias 0 10n

* INPUT
* The lowpass output is taken as 0.9 V common mode behind 200 kOhm and 1 pF. Six decisions
* at +1 mV, then six at -1 mV; the step falls in the auto-zero slot of decision 6.
vdiff diff 0 PWL(0 1m 321u 1m 322u -1m)
ecm_p source_p 0 vol = '0.9 + v(diff) / 2'
ecm_n source_n 0 vol = '0.9 - v(diff) / 2'
rsource_p source_p in_p 200k
rsource_n source_n in_n 200k
cfilter_p in_p 0 1p
cfilter_n in_n 0 1p

* SLOT CLOCKS
* S0 az and az_clamp, S1 az, S2 idle, S3 strobe, 12.5 us a slot from 20 us
vaz az_source 0 PULSE(0 {vdd} 20u 2n 2n 25u 50u)
vclamp clamp_source 0 PULSE(0 {vdd} 20u 2n 2n 12.5u 50u)
vstrobe strobe_source 0 PULSE(0 {vdd} 57.5u 2n 2n 12.5u 50u)
xbuf_az az_source 0 0 vdd vdd az sky130_fd_sc_hd__buf_1
xbuf_clamp clamp_source 0 0 vdd vdd az_clamp sky130_fd_sc_hd__buf_1
xbuf_strobe strobe_source 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_1

xcmp vdd 0 ibias in_p in_n az az_clamp strobe dec comparator

* LOGIC LOAD
xload dec 0 0 vdd vdd dec_logic sky130_fd_sc_hd__buf_1

.save v(dec) v(vdd)
.control
option noinit
tran 0.1u 620u
let half = v(vdd)[0] / 2

* DECISIONS
* dec is read late in each strobe slot; it must be high for +1 mV and low for -1 mV
meas tran d0 find v(dec) at = 67.5u
meas tran d1 find v(dec) at = 117.5u
meas tran d2 find v(dec) at = 167.5u
meas tran d3 find v(dec) at = 217.5u
meas tran d4 find v(dec) at = 267.5u
meas tran d5 find v(dec) at = 317.5u
meas tran d6 find v(dec) at = 367.5u
meas tran d7 find v(dec) at = 417.5u
meas tran d8 find v(dec) at = 467.5u
meas tran d9 find v(dec) at = 517.5u
meas tran d10 find v(dec) at = 567.5u
meas tran d11 find v(dec) at = 617.5u
let high = (d0 gt half) + (d1 gt half) + (d2 gt half) + (d3 gt half) + (d4 gt half) + (d5 gt half)
let low = (d6 lt half) + (d7 lt half) + (d8 lt half) + (d9 lt half) + (d10 lt half) + (d11 lt half)
let wrong = 12 - high - low
echo "wrong = $&wrong"
quit 0
.endc
.end
