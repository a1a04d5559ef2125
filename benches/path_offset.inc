* The tone amplitude is found by successive approximation in one transient. The decisions taken with
* ref high and with ref low trip at different amplitudes, because the lowpass ripple at f_d reaches
* them with opposite signs, so each has its own bracket from -1.75 to +1.75 mV, halved six times to
* 0.055 mV. The offset is the mean of both trips. Each hold is judged by its last two decisions,
* one of each half, and the next sets the middle of the open bracket nearest the last amplitude.
* The first hold sits at 0 mV until 1.61 ms. The path's start-up from the supply ramp ends near
* 1.25 ms at tt and 1.35 ms at ss_cold (the multiplier's coupling nodes), and a first hold ending
* at 1.01 ms gave wrong first decisions.
* A hold is 400 us after a jump of 0.6 mV or more and 50 us shorter for each halving of the jump
* below that, down to 250 us. The path still holds 6 to 9% of a jump 230 us after it, and these
* holds leave at most about 45 uV at the decisions read, the noise of that measurement.
.option bypass=1 klu
.param fd=10k vcm=0.9 rsource=2meg
.param settle=1.61m hold=400u span=1.75m halvings=6
.csparam vdd_v = {vdd}
.csparam settle_v = {settle}
.csparam hold_v = {hold}
.csparam span_v = {span}
.csparam halvings_v = {halvings}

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
* in phase with ref: the first harmonic of metric_p - metric_n is the voltage of node amplitude
* The search alters Vamp between holds. The 5 us RC gives each new amplitude a smooth edge.
Vamp amplitude_set 0 0
Ramp amplitude_set amplitude 1k
Camp amplitude 0 5n
Bp tone_p 0 v = {vcm} + 0.5*v(amplitude)*sin(2*pi*fd*time)
Bn tone_n 0 v = {vcm} - 0.5*v(amplitude)*sin(2*pi*fd*time)
Rp tone_p metric_p {rsource}
Rn tone_n metric_n {rsource}

.save v(dec) v(amplitude) v(strobe) v(ref)

.control
set noaskquit
set wr_singlescale
set wr_vecnames
* traces for measure.py at 15 digits: at ff, 70 C with res and cap low a path offset run took
* 10 fs steps at a slot edge, which 10 digits wrote as equal times
set numdgt=15
set search_s = "$&vdd_v $&settle_v $&hold_v $&span_v $&halvings_v"

* SEARCH
* measure.py replays the whole search from the trace at every hold and writes the next amplitude
* and the end of its hold, so a hold that did not get its amplitude fails the run. Two brackets of
* six halvings take at most eleven holds.
let last_end = settle_v + (2*halvings_v - 2)*hold_v + 20u
set stop_s = "$&settle_v"
stop when time > $stop_s
tran 1u $&last_end 0 2u
set searching = 1
repeat 24
  wrdata decisions.txt dec amplitude strobe ref
  shell python3 $ROOT/benches/measure.py search decisions.txt $search_s next.txt
  if $shellstatus > 0
    echo "error: the offset search failed"
    quit 1
  end
  fopen handle next.txt
  if $handle < 0
    echo "error: no next amplitude from the offset search"
    quit 1
  end
  fread going_s $handle length
  if $length < 1
    echo "error: no next amplitude from the offset search"
    quit 1
  end
  if $going_s = 0
    fclose $handle
    set searching = 0
    break
  end
  fread amplitude_s $handle length
  fread stop_s $handle length
  fclose $handle
  if $length < 1
    echo "error: no next amplitude from the offset search"
    quit 1
  end
  alter vamp dc = $amplitude_s
  delete all
  stop when time > $stop_s
  resume
end
if $searching = 1
  echo "error: the offset search did not end"
  quit 1
end
.endc
