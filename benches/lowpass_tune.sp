* lowpass attenuation at twice the dither frequency for every tune code

.include cells/bias.spice
.include cells/oscillator.spice
.include cells/multiplier.spice
.include cells/lowpass.spice

* SUPPLIES AND REFERENCE
* The oscillator gets its own ramped copy of the supply, because its start-up needs the ramp.
vdd vdd 0 {vdd}
vring vring 0 dc {vdd} pwl(0 0 10u {vdd})
Iref 0 iref 100n
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vcmp ib_cmp vdd 0
Vcp ib_cp vdd 0
Vbuf ib_buf vdd 0

* DITHER OSCILLATOR
Vsel sel_on 0 {vdd}
Rsel0 sel_on sel0 10k
Rsel1 0 sel1 10k
Rsel2 0 sel2 10k
Rsel3 0 sel3 10k
Rsel4 0 sel4 10k
Rsel5 0 sel5 10k
Xosc vring 0 ib_osc sel0 sel1 sel2 sel3 sel4 sel5 hold osc_ref osc_refb oscillator
XChold hold 0 sky130_fd_pr__cap_mim_m3_1 w=26.4 l=26.4
XRpreset hold vpreset 0 sky130_fd_pr__res_xhigh_po_0p35 l=2712
Vpreset vpreset 0 0.9
* hold wiring and buffer input, and the multiplier quad gates on the reference
Cw_hold hold 0 200f
Cw_osc_ref osc_ref 0 30f
Cw_osc_refb osc_refb 0 30f

* METRIC SOURCE
* differential AC at the metric pins through the plant's source resistance
Vmp metric_p_src 0 dc 0.9 ac 0.5
Vmn metric_n_src 0 dc 0.9 ac 0.5 180
Rmp metric_p_src metric_p 10k
Rmn metric_n_src metric_n 10k

* STATIC REFERENCE AND CONTROLS
Vref ref_src 0 {vdd}
Rref ref_src ref 10k
Rrefb 0 refb 10k
* each line sits at vdd or vss through 10 kOhm, the other resistor is open
Vtune tune_high 0 {vdd}
Rh0 tune_high tune0 10k
Rh1 tune_high tune1 1e12
Rh2 tune_high tune2 1e12
Rh3 tune_high tune3 1e12
Rl0 0 tune0 1e12
Rl1 0 tune1 10k
Rl2 0 tune2 10k
Rl3 0 tune3 10k

* DEVICES UNDER TEST
* The transfer is read from the metric pair gates, behind the coupling capacitors, so
* their high-pass does not colour the ratio while every capacitance on the first node,
* including the multiplier output loads, stays in it.
Xmul vdd 0 ib_mul metric_p metric_n ref refb mul_p mul_n multiplier
Xlpf vdd 0 ib_lpf mul_p mul_n tune0 tune1 tune2 tune3 out_p out_n lowpass
* comparator preamp gates and the route to them
Cw_out_p out_p 0 40f
Cw_out_n out_n 0 40f

.save v(hold) v(out_p) v(out_n) v(xmul.gate_p) v(xmul.gate_n)

.control
* DITHER FREQUENCY
tran 1u 1.5m 0 2u uic
meas tran vmid avg v(hold) from=1.0m to=1.5m
let ta = -1
let tb = -1
meas tran ta when v(hold)=vmid rise=1 from=1.0m
meas tran tb when v(hold)=vmid rise=3 from=1.0m
if (ta < 0) or (tb < 0) or (tb <= ta)
  echo "no dither at hold"
  quit 1
end
let fd = 2 / (tb - ta)
let flow = fd / 20
let f2 = 2 * fd
set flow = $&flow
set f2 = $&f2
echo "dither frequency $&fd Hz"

* TRANSFER PER CODE
foreach code 0 1 2 3
  foreach line 0 1 2 3
    alter rh$line = 1e12
    alter rl$line = 10k
  end
  alter rh$code = 10k
  alter rl$code = 1e12
  ac lin 1 $flow $flow
  let hlow = mag((v(out_p) - v(out_n)) / (v(xmul.gate_p) - v(xmul.gate_n)))
  set hlow = $&hlow
  ac lin 1 $f2 $f2
  let hlow = $hlow
  let hhigh = mag((v(out_p) - v(out_n)) / (v(xmul.gate_p) - v(xmul.gate_n)))
  if (hlow <= 0) or (hhigh <= 0)
    echo "no transfer"
    quit 1
  end
  let atten_2f_db = 20 * log10(hlow / hhigh)
  echo "atten_2f_db = $&atten_2f_db"
end
.endc

.end
