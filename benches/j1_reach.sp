* J1 reach: metric first harmonic at full divider over preset, from both start points

.include cells/drawtune.spice
.include benches/plant.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vstart=0.65
.csparam vdd_v = {vdd}

* SOLVER
* the closed-loop benches' settings, so the pre-run matches theirs
.option reltol=3e-3 abstol=1e-11 rshunt=1e12

* SUPPLY, REFERENCE AND CLOCK
vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref 100n
Vclk clk_src 0 pulse(0 {vdd} 22.5u 100n 100n 12.4u 25u)
Rclk clk_src clk 1k
Vrst rst_src 0 pwl(0 0 30u 0 30.1u {vdd})
Rrst rst_src rst_n 1k

* STATIC PINS
* phase_sel 00, phase_inv 0, gain 01, lpf_tune 00
Vlow pin_low 0 0
Vhigh pin_high 0 {vdd}
Vpreset vpreset 0 {vstart}

* LOGIC
abridge_in [clk rst_n dec pin_low pin_low pin_low pin_low pin_high pin_low pin_low]
+ [d_clk d_rst_n d_dec d_ps1 d_ps0 d_inv d_gain1 d_gain0 d_tune1 d_tune0] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
asequencer [d_clk d_rst_n d_dec d_ps1 d_ps0 d_inv d_gain1 d_gain0 d_tune1 d_tune0]
+ [d_az d_az_clamp d_strobe d_up d_down d_preset d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_step3 d_step2 d_step1 d_step0 d_tune3 d_tune2 d_tune1 d_tune0o] sequencer
.model sequencer d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so"
abridge_out [d_az d_az_clamp d_strobe d_up d_down d_preset d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_step3 d_step2 d_step1 d_step0 d_tune3 d_tune2 d_tune1 d_tune0o]
+ [az az_clamp strobe up down preset sel5 sel4 sel3 sel2 sel1 sel0
+ step3 step2 step1 step0 tune3 tune2 tune1 tune0] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* CHANNEL AND PLANT
* divider at full scale, so J1 is the most that the plant can give at that start point
Xdut vdd 0 iref metric_p metric_n vpreset u dec
+ az az_clamp strobe up down preset sel0 sel1 sel2 sel3 sel4 sel5
+ step0 step1 step2 step3 tune0 tune1 tune2 tune3 drawtune
Xplant plant_in metric_p metric_n 0 plant divider=1

* PLANT LINK
* as in the closed-loop benches: the sweep source during the DC sweep, u in every transient
.param rlink=1e12 rsweep=1
Rlink u plant_in {rlink}
Rsweep sweep plant_in {rsweep}
Vsweep sweep 0 0.9

.save v(u) v(metric_p) v(metric_n) v(xdut.ref) v(preset)

.control
set noaskquit

* OPTIMUM
dc vsweep 0.5 1.3 2m
let jdc = v(metric_p) - v(metric_n)
let slope = deriv(jdc)
meas dc uopt when slope=0
if uopt < 0.6 or uopt > 1.2
  echo "error: no plant optimum found"
  quit 1
end
let uopt_mv = uopt*1000
echo "u_opt_mv = $&uopt_mv"
set uopt_s = "$&uopt"
set vdd_s = "$&vdd_v"
set tail = ".txt"
alterparam rlink = 1
alterparam rsweep = 1e12
set wr_singlescale
set wr_vecnames

* PRE-RUN FROM EACH SIDE
* The preset interval of the closed-loop benches, then measure.py reads J1 over the last
* dither period before release.
foreach side -1 1
  let ustart = $uopt_s + $side*0.25
  alterparam vstart = $&ustart
  reset
  tran 1u 0.87m 0 2u
  let ref = v(xdut.ref)
  let metric = v(metric_p) - v(metric_n)
  wrdata reach_side$side$tail preset ref metric u
  shell python3 $ROOT/benches/measure.py prerun reach_side$side$tail 50e-3 $vdd_s 1 ratio_side$side$tail
  if $shellstatus > 0
    echo "error: the pre-run measurement failed"
    quit 1
  end
  fopen handle ratio_side$side$tail
  if $handle < 0
    echo "error: no J1 from the pre-run"
    quit 1
  end
  fread ratio_s $handle length
  fread j1_s $handle length
  fclose $handle
  if $length < 1
    echo "error: no J1 from the pre-run"
    quit 1
  end
  let j1_full_mv = 1000*$j1_s
  echo "j1_full_mv = $&j1_full_mv"
end
.endc

.end
