* The tone amplitude ramps from -1.75 mV to +1.75 mV and back at 1.25 mV/ms, 0.0625 mV a
* decision. The mean of the two trip amplitudes cancels the filter and decision delay. A sample
* beyond about 1.6 mV gives no trip on one ramp and fails the run, so the span covers the bar.
* A ramp twice as fast moved single samples by up to 0.16 mV, so the rate stays.
* Device bypass cut a sample's CPU time by 28% on the schematic comparator and moved its offset by
* two steps of its resolution (-0.094 to -0.031 mV, 0.031 mV a step).
* KLU cut a sample's CPU time by a further 20% and moved its offset by one step of its resolution.
.option bypass=1 klu
.param fd=10k vcm=0.9 rsource=2meg
.csparam vdd_v = {vdd}

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref 100n
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vosc ib_osc vdd 0
Vcp ib_cp vdd 0
Vbuf ib_buf vdd 0

* SLOT CLOCKS
* S0 az and az_clamp, S1 az, S2 idle, S3 strobe, 12.5 us a slot
Vaz az_src 0 pulse(0 {vdd} 50u 2n 2n 24.998u 50u)
Vclamp clamp_src 0 pulse(0 {vdd} 50u 2n 2n 12.498u 50u)
Vstrobe strobe_src 0 pulse(0 {vdd} 87.5u 2n 2n 12.498u 50u)
Vtune tune_src 0 {vdd}
Vlow low 0 0
Xdaz az_src 0 0 vdd vdd az sky130_fd_sc_hd__buf_1
Xdclamp clamp_src 0 0 vdd vdd az_clamp sky130_fd_sc_hd__buf_1
Xdstrobe strobe_src 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_1
Xdtune tune_src 0 0 vdd vdd tune0 sky130_fd_sc_hd__buf_1

* REFERENCE
* square at f_d from the bench, rail to rail through kit buffers as the squarer gives it
Vref ref_src 0 pulse(0 {vdd} 0 20n 20n {0.5/fd - 20n} {1/fd})
Vrefb refb_src 0 pulse({vdd} 0 0 20n 20n {0.5/fd - 20n} {1/fd})
Xdref ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_1
Xdrefb refb_src 0 0 vdd vdd refb sky130_fd_sc_hd__buf_1

* METRIC TONE
* in phase with ref: the first harmonic of metric_p - metric_n is the ramp amplitude
Vramp ramp 0 pwl(0 -1.75m 1m -1.75m 3.8m 1.75m 6.6m -1.75m)
Bp tone_p 0 v = {vcm} + 0.5*v(ramp)*sin(2*pi*fd*time)
Bn tone_n 0 v = {vcm} - 0.5*v(ramp)*sin(2*pi*fd*time)
Rp tone_p metric_p {rsource}
Rn tone_n metric_n {rsource}

.save v(dec) v(ramp) v(strobe)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* traces for measure.py at 15 digits: at ff, 70 C with res and cap low a path offset run took
* 10 fs steps at a slot edge, which 10 digits wrote as equal times
set numdgt=15
tran 1u 6.6m 0 2u

* DECISIONS
* read at every falling edge of strobe, where the logic registers them
wrdata decisions.txt dec ramp strobe
shell python3 $ROOT/benches/measure.py trips decisions.txt $&vdd_v 1e-3 3.8e-3
if $shellstatus > 0
  echo "error: the decision measurement failed"
  quit 1
end
.endc
