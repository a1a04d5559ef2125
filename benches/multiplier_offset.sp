* multiplier offset referred to the metric first harmonic, lowpass as the load

.include cells/bias.spice
.include cells/multiplier.spice
.include cells/lowpass.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
Iref 0 iref 100n
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vosc ib_osc vdd 0
Vcmp ib_cmp vdd 0
Vcp ib_cp vdd 0
Vbuf ib_buf vdd 0

* SQUARE REFERENCE
* 10 kHz with 100 ns edges, high in the first half period
Vref ref_src 0 pulse(0 {vdd} 0 100n 100n 49.9u 100u)
Vrefb refb_src 0 pulse({vdd} 0 0 100n 100n 49.9u 100u)
Rref ref_src ref 10k
Rrefb refb_src refb 10k

* METRIC
* common DC of 0.9 V, then from 1.2 ms a tone in phase with ref, J1 = 2 mV
Vmp metric_p_src 0 sin(0.9 1m 10k 1.2m)
Vmn metric_n_src 0 sin(0.9 -1m 10k 1.2m)
Rmp metric_p_src metric_p 10k
Rmn metric_n_src metric_n 10k

* CONTROLS
* nominal tune
Vtune tune_high 0 {vdd}
Rt0 tune_high tune0 10k
Rt1 0 tune1 10k
Rt2 0 tune2 10k
Rt3 0 tune3 10k

* DEVICES UNDER TEST
Xmul vdd 0 ib_mul metric_p metric_n ref refb mul_p mul_n multiplier
Xlpf vdd 0 ib_lpf mul_p mul_n tune0 tune1 tune2 tune3 out_p out_n lowpass
* comparator preamp gates and the route to them
Cw_out_p out_p 0 40f
Cw_out_n out_n 0 40f

.save v(out_p) v(out_n)

.control
tran 0.5u 2.4m
let vout = v(out_p) - v(out_n)

* OUTPUT WITHOUT AND WITH THE TONE
* averages over two whole reference periods
* the guard values make a failed measure fail the gain check
let quiet = 1
let driven = -1
meas tran quiet avg vout from=1.0m to=1.2m
meas tran driven avg vout from=2.2m to=2.4m
let gain = (driven - quiet) / 2m
echo "path gain from J1 to the filter output: $&gain"

if gain < 1
  echo "no gain or wrong sign"
  quit 1
end
let offset_mv = 1e3 * quiet / gain
echo "offset_mv = $&offset_mv"
.endc

.end
