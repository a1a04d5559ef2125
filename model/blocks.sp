* model blocks: multiplier and lowpass transfer, buffer settling

.include cells/bias.spice
.include cells/multiplier.spice
.include cells/lowpass.spice
.include cells/buffer.spice
.include benches/plant.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
Iref 0 iref 100n
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vosc ib_osc vdd 0
Vcmp ib_cmp vdd 0
Vcp ib_cp vdd 0

* METRIC SOURCE
* differential AC at the metric pins through 10 kOhm. The ratio from the pins to the pair gates
* belongs to the coupling network alone, so the source impedance does not enter it.
Vmp metric_p_src 0 dc 0.9 ac 0.5
Vmn metric_n_src 0 dc 0.9 ac 0.5 180
Rmp metric_p_src metric_p 10k
Rmn metric_n_src metric_n 10k

* STATIC REFERENCE AND NOMINAL TUNE
* the quad sits in its ref-high state, the chopper's positive half
Vref ref_src 0 {vdd}
Rref ref_src ref 10k
Rrefb 0 refb 10k
Vtune tune_high 0 {vdd}
Rt0 tune_high tune0 10k
Rt1 0 tune1 10k
Rt2 0 tune2 10k
Rt3 0 tune3 10k

* GRADIENT PATH
Xmul vdd 0 ib_mul metric_p metric_n ref refb mul_p mul_n multiplier
Xlpf vdd 0 ib_lpf mul_p mul_n tune0 tune1 tune2 tune3 out_p out_n lowpass
* comparator preamp gates and the route to them
Cw_out_p out_p 0 40f
Cw_out_n out_n 0 40f

* BUFFER WITH THE PLANT ON u
Vhold hold 0 dc 0.9 ac 1
Xbuf vdd 0 ib_buf hold u buffer
Xload u load_p load_n 0 plant divider=0.75

.save v(metric_p) v(metric_n) v(xmul.gate_p) v(xmul.gate_n) v(out_p) v(out_n) v(u)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12

* TRANSFERS
ac dec 40 20 200k
let coupling = (v(xmul.gate_p) - v(xmul.gate_n)) / (v(metric_p) - v(metric_n))
let path = (v(out_p) - v(out_n)) / (v(xmul.gate_p) - v(xmul.gate_n))
let coupling_re = real(coupling)
let coupling_im = imag(coupling)
let path_re = real(path)
let path_im = imag(path)
let buffer_re = real(v(u))
let buffer_im = imag(v(u))
wrdata transfer.txt coupling_re coupling_im path_re path_im buffer_re buffer_im

* NOISE
* ngspice has no periodic noise analysis, so this is the static path with the reference high,
* an estimate of the noise at the filter output that the comparator decides on
save all
noise v(out_p, out_n) vmp dec 20 10 100k
setplot noise2
print onoise_total
quit 0
.endc

.end
