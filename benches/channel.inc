* closed-loop channel: plant, logic in d_cosim, both start sides

.include cells/drawtune.spice
.include benches/plant.spice

* The circuit loads as the first pre-run needs it (logic held in reset, the deck's own divider), so
* the sweep and that pre-run share one load.
.param vstart=0.65 divider={dguess} running=0
.csparam jtarget_v = {jtarget}
.csparam dguess_v = {dguess}
.csparam sides_v = {sides}
.csparam prerun_only_v = {prerun_only}
.csparam vdd_v = {vdd}

* SOLVER
* reltol 3e-3 and a 10 pA abstol cut the run time by a third, and over the first 2 ms of a lock at
* tt u agreed within 2 mV with gear integration at default tolerances. Without rshunt these runs
* stopped on a too small time step in the comparator's latch and hold nodes at 1.6 to 2.9 ms. The
* 1 TOhm shunts leak 1 pA a node, 0.2 mV/ms on the 5 pF hold node.
* Device bypass skips a transistor's model evaluation while its terminal voltages move less than
* the convergence tolerance. Model evaluation was three quarters of the run time, and bypass
* cut the run time by about 30% with the same time points.
* KLU solves the sparse matrix instead of ngspice's own solver. On a 1.2 ms closed loop at tt it
* cut the CPU time by 19% with the same time points and iterations; u moved by 1.7 mV on average
* over its last 0.3 ms, the spread of one decision taken at another time step.
* Gear integration damps the trapezoidal ringing that every reference and slot edge left on the
* femtofarad nodes, which kept the time step short and the Newton solves long after each edge.
.option reltol=3e-3 abstol=1e-11 rshunt=1e12 bypass=1 klu method=gear

* SUPPLY, REFERENCE AND CLOCK
* the supply ramp ends at 10 us, which is time zero of every figure
vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref 100n
* The pre-runs hold the clock and rst_n low (running = 0), so the logic stays in reset with preset
* asserted and no edges reach the analog blocks.
Vrun run 0 {vdd*running}
Vrst rst_src 0 pwl(0 0 30u 0 30.1u {vdd*running})
Rrst rst_src rst_n 1k
* blank clears the logic outputs held over from the previous run of the deck
Vblank blank_src 0 pwl(0 {vdd} 1u {vdd} 1.1u 0)
Rblank blank_src blank 1k

* STATIC PINS
* phase_sel 00, phase_inv 0, gain 01 (5 mV final step), lpf_tune 00, level 00
Vlow pin_low 0 0
Vhigh pin_high 0 {vdd}
Vpreset vpreset 0 {vstart}

* LOGIC
abridge_in [blank run rst_n dec pin_low pin_low pin_low pin_low pin_high pin_low pin_low pin_low pin_low]
+ [d_blank d_run d_rst_n d_dec d_ps1 d_ps0 d_inv d_gain1 d_gain0 d_tune1 d_tune0 d_level1 d_level0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
* The clock reaches only the sequencer, which runs here as RTL, so it is a digital source with
* the edges that the former 100 ns analog clock gave at the bridge threshold. With the analog
* clock every slot edge cut the time step twice, at both ends of the ramp, and a 1.5 ms closed
* loop at tt took 24% more CPU time.
aclock [d_clock] clock_40k
.model clock_40k d_source(input_file="$ROOT/build/rtl/clock_40k.txt")
agate [d_clock d_run] d_clk gate
.model gate d_and(rise_delay=1n fall_delay=1n)
asequencer [d_blank d_clk d_rst_n d_dec d_ps1 d_ps0 d_inv d_gain1 d_gain0 d_tune1 d_tune0 d_level1 d_level0]
+ [d_az d_az_clamp d_strobe d_up d_down d_preset d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_step3 d_step2 d_step1 d_step0 d_tune3 d_tune2 d_tune1 d_tune0o d_level3o d_level2o d_level1o d_level0o]
+ sequencer
.model sequencer d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so"
abridge_out [d_az d_az_clamp d_strobe d_up d_down d_preset d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_step3 d_step2 d_step1 d_step0 d_tune3 d_tune2 d_tune1 d_tune0o d_level3o d_level2o d_level1o d_level0o]
+ [az az_clamp strobe up down preset sel5 sel4 sel3 sel2 sel1 sel0
+ step3 step2 step1 step0 tune3 tune2 tune1 tune0 level3 level2 level1 level0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* CHANNEL AND PLANT
Xdut vdd 0 iref metric_p metric_n vpreset u dec
+ az az_clamp strobe up down preset sel0 sel1 sel2 sel3 sel4 sel5
+ step0 step1 step2 step3 tune0 tune1 tune2 tune3 level0 level1 level2 level3 drawtune
Xplant plant_in metric_p metric_n 0 plant divider={divider}

* PLANT LINK
* The optimum is swept on the same plant instance, so a mismatch sample's plant is judged against
* its own optimum. During the DC sweep the plant hangs on the sweep source, and in every transient
* on u. Both links are bench wires, not part of the channel.
.param rlink=1e12 rsweep=1
Rlink u plant_in {rlink}
Rsweep sweep plant_in {rsweep}
Vsweep sweep 0 0.9

.save v(u) v(metric_p) v(metric_n) v(xdut.ref) v(preset)

.control
set noaskquit
* XSPICE lowers trtol to 1 for the whole circuit once it holds a code model. The truncation
* error constant of second-order gear is 2.67 times the trapezoidal one, so 19 keeps the error
* bound of the trapezoidal default of 7.
set xtrtol=19

* OPTIMUM
* 5 mV steps moved u_opt by 2 uV from 2 mV steps at tt and took 0.6 of their time
dc vsweep 0.5 1.3 5m
let jdc = v(metric_p) - v(metric_n)
let slope = deriv(jdc)
meas dc uopt when slope=0
if uopt < 0.6 or uopt > 1.2
  echo "error: no plant optimum found"
  quit 1
end
let uopt_mv = uopt*1000
echo "u_opt_mv = $&uopt_mv"
let vmid = vdd_v/2
* plot vectors do not survive a new analysis, so keep scalars in variables
set vmid_s = "$&vmid"
set uopt_s = "$&uopt"
set jtarget_s = "$&jtarget_v"
if sides_v = 2
  set side_words = ( -1 1 )
else
  set side_words = ( -1 )
end

alterparam rlink = 1
alterparam rsweep = 1e12
set loaded = 1
set unset_sides = 0
set wr_singlescale
set wr_vecnames
* traces for measure.py at 15 digits: at ff, 70 C with res and cap low a path offset run took
* 10 fs steps at a slot edge, which 10 digits wrote as equal times
set numdgt=15
set vdd_s = "$&vdd_v"
set tail = ".txt"

foreach side $side_words

* PRE-RUN IN RESET
* J1 is read over the last dither period before 0.8975 ms, where preset falls in the closed loop
* (rst_n rises at 30 us, the logic leaves reset on the second clock edge after it, and preset holds
* for 16 decisions). In reset the logic is still, so a
* pre-run costs about a tenth of the closed loop. It gives the first divider for the closed loop,
* proportional from the deck's own guess. A pre-run-only deck takes a second pre-run at that
* divider and reports the secant of both, since the divider is not linear: its tap impedance
* drives Cac.
  let ustart = $uopt_s + $side*0.25
  alterparam vstart = $&ustart
  alterparam running = 0
  set divider_s = "$&dguess_v"
  set previous_s = ""
  if prerun_only_v = 1
    set passes = ( 1 2 )
  else
    set passes = ( 1 )
  end
  foreach pass $passes
    alterparam divider = $divider_s
    if $loaded = 1
      alter rlink = 1
      alter rsweep = 1e12
      alter vpreset = $&ustart
      set loaded = 0
    else
      reset
    end
    tran 1u 0.9m 0 2u
    let ref = v(xdut.ref)
    let metric = v(metric_p) - v(metric_n)
    wrdata prerun_side$side$tail preset ref metric u
    shell python3 $ROOT/benches/measure.py prerun prerun_side$side$tail $jtarget_s $vdd_s 0.8975e-3 $divider_s ratio_side$side$tail $previous_s
    if $shellstatus > 0
      echo "error: the pre-run measurement failed"
      quit 1
    end
    fopen handle ratio_side$side$tail
    if $handle < 0
      echo "error: no divider ratio from the pre-run"
      quit 1
    end
    fread next_s $handle length
    fread j1_s $handle length
    fclose $handle
    if $length < 1
      echo "error: no divider ratio from the pre-run"
      quit 1
    end
    if $pass = 1
      set j1_first_s = "$j1_s"
    end
    set previous_s = "$divider_s $j1_s"
    set divider_s = "$next_s"
  end

* A pre-run-only deck ends each side here, with J1 at its first divider and the divider found.
  if prerun_only_v = 1
    let j1_first_mv = 1000*$j1_first_s
    echo "j1_first_mv = $&j1_first_mv"
    echo "divider = $divider_s"
    continue
  end

* CLOSED LOOP
* The closed loop's own J1 differs from the pre-run's by up to about 4%, since its logic runs
* through the preset interval. So each start halts just after preset falls and measures its own
* J1. On target (within 3%) it resumes to 5.01 ms; otherwise it starts again at the divider from
* its own J1 (proportional, then the secant of the last two starts), at most four times. A miss
* costs 0.92 ms of the closed loop.
  set previous_s = ""
  set started = 0
  foreach attempt 1 2 3 4
    let ratio = $divider_s
    if ratio > 1
      echo "note: side $side needs a divider above 1, no err_mv"
      break
    end
    alterparam divider = $divider_s
    alterparam running = 1
    reset
    stop when time > 0.92m
    tran 1u 5.01m 0 2u
    delete all
    let ref = v(xdut.ref)
    let metric = v(metric_p) - v(metric_n)
    wrdata start_side$side$tail preset ref metric u
    shell python3 $ROOT/benches/measure.py start start_side$side$tail $jtarget_s $vdd_s $divider_s verdict_side$side$tail $previous_s
    if $shellstatus > 0
      echo "error: the start measurement failed"
      quit 1
    end
    fopen handle verdict_side$side$tail
    if $handle < 0
      echo "error: no verdict from the start"
      quit 1
    end
    fread hit_s $handle length
    fread next_s $handle length
    fread j1_s $handle length
    fclose $handle
    if $length < 1
      echo "error: no verdict from the start"
      quit 1
    end
    if $hit_s = 1
      set started = 1
      break
    end
    set previous_s = "$divider_s $j1_s"
    set divider_s = "$next_s"
  end
  if $started = 0
    echo "note: side $side is not within 3% of its J1 after its starts, no err_mv"
    set unset_sides = 1
    continue
  end
  resume
  let ref = v(xdut.ref)
  let metric = v(metric_p) - v(metric_n)
  wrdata closed_side$side$tail preset ref metric u
  shell python3 $ROOT/benches/measure.py closed closed_side$side$tail $jtarget_s $vdd_s $uopt_s 5.01e-3
  if $shellstatus > 0
    echo "error: the closed-loop measurement failed"
    quit 1
  end
  echo "divider = $divider_s"
end

* A corner where one start side cannot be set up, or whose closed loop misses its J1, gives no
* figure, so its row cannot pass on the other side alone.
if $unset_sides = 1
  echo "error: a start side could not be set up to its J1"
  quit 1
end
.endc
