* model ramp: lag of the gradient path while J1 ramps through zero at the rate of a 20 mV slew

.include cells/bias.spice
.include cells/multiplier.spice
.include cells/lowpass.spice
.include cells/comparator.spice

.param fd=9.3k

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
Iref 0 iref 100n
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vosc ib_osc vdd 0
Vcp ib_cp vdd 0
Vbuf ib_buf vdd 0

* METRIC TONE
* J1 of 50 mV in phase with the reference, held for 1 ms, then through zero at 1.625 ms and down
* to -50 mV at 4 mV a decision, the change of J1 while u slews at 20 mV a decision 250 mV off
Bamplitude amplitude 0 V = time < 1m ? 50m : (time < 2.25m ? 50m - 80 * (time - 1m) : -50m)
Bmp metric_p_src 0 V = 0.9 + 0.5 * v(amplitude) * sin(6.283185307 * fd * time)
Bmn metric_n_src 0 V = 0.9 - 0.5 * v(amplitude) * sin(6.283185307 * fd * time)
Rmp metric_p_src metric_p 10k
Rmn metric_n_src metric_n 10k

* REFERENCE, TUNE AND SLOTS
* the slots of one decision from time zero: S0 az and clamp, S1 az, S2 amplify, S3 strobe
Vref ref_src 0 pulse(0 {vdd} 0 20n 20n {0.5 / fd - 20n} {1 / fd})
Vrefb refb_src 0 pulse({vdd} 0 0 20n 20n {0.5 / fd - 20n} {1 / fd})
Rref ref_src ref 10k
Rrefb refb_src refb 10k
Vtune tune_high 0 {vdd}
Rt0 tune_high tune0 10k
Rt1 0 tune1 10k
Rt2 0 tune2 10k
Rt3 0 tune3 10k
Vaz az_src 0 pulse(0 {vdd} 0 2n 2n 25u 50u)
Vaz_clamp az_clamp_src 0 pulse(0 {vdd} 0 2n 2n 12.5u 50u)
Vstrobe strobe_src 0 pulse(0 {vdd} 37.5u 2n 2n 12.5u 50u)
Xdrv_az az_src 0 0 vdd vdd az sky130_fd_sc_hd__buf_1
Xdrv_az_clamp az_clamp_src 0 0 vdd vdd az_clamp sky130_fd_sc_hd__buf_1
Xdrv_strobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_1

* GRADIENT PATH AND COMPARATOR
Xmul vdd 0 ib_mul metric_p metric_n ref refb mul_p mul_n multiplier
Xlpf vdd 0 ib_lpf mul_p mul_n tune0 tune1 tune2 tune3 out_p out_n lowpass
Cw_out_p out_p 0 15f
Cw_out_n out_n 0 15f
Xcmp vdd 0 ib_cmp out_p out_n az az_clamp strobe dec comparator

.option reltol=3e-3 abstol=1e-11 rshunt=1e12 method=gear
.save v(out_p) v(out_n)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
tran 0.5u 2.5m 0 1u
let gradient = v(out_p) - v(out_n)
wrdata ramp.txt gradient
quit 0
.endc

.end
