* oscillator start-up, dither frequency and amplitude, reference phase for every sel code

.include cells/bias.spice
.include cells/oscillator.spice
.include cells/charge_pump.spice
.include cells/buffer.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLY AND REFERENCE
* The supply ramps from 0 V in 10 us and the ramp end is time zero of every figure.
vdd vdd 0 pwl(0 0 10u {vdd})
Iref 0 iref 100n
Xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias
Vmul ib_mul vdd 0
Vlpf ib_lpf vdd 0
Vcmp ib_cmp vdd 0

* SELECT LINES
* sel0 for the start-up and the first 1.2 ms, then every other code for 0.4 ms.
* After preset is released at 3.21 ms, sel0 runs for 0.6 ms and the other codes for
* 0.4 ms each.
Vsel0 sel0_in 0 pwl(0 0 10u {vdd} 1.210m {vdd} 1.211m 0 3.210m 0 3.211m {vdd} 3.810m {vdd} 3.811m 0)
Vsel1 sel1_in 0 pwl(0 0 1.210m 0 1.211m {vdd} 1.610m {vdd} 1.611m 0 3.810m 0 3.811m {vdd} 4.210m {vdd} 4.211m 0)
Vsel2 sel2_in 0 pwl(0 0 1.610m 0 1.611m {vdd} 2.010m {vdd} 2.011m 0 4.210m 0 4.211m {vdd} 4.610m {vdd} 4.611m 0)
Vsel3 sel3_in 0 pwl(0 0 2.010m 0 2.011m {vdd} 2.410m {vdd} 2.411m 0 4.610m 0 4.611m {vdd} 5.010m {vdd} 5.011m 0)
Vsel4 sel4_in 0 pwl(0 0 2.410m 0 2.411m {vdd} 2.810m {vdd} 2.811m 0 5.010m 0 5.011m {vdd} 5.410m {vdd} 5.411m 0)
Vsel5 sel5_in 0 pwl(0 0 2.810m 0 2.811m {vdd} 3.210m {vdd} 3.211m 0 5.410m 0 5.411m {vdd})
Xbuf0 sel0_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_1
Xbuf1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_1
Xbuf2 sel2_in 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_1
Xbuf3 sel3_in 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_1
Xbuf4 sel4_in 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_1
Xbuf5 sel5_in 0 0 vdd vdd sel5 sky130_fd_sc_hd__buf_1

* CHARGE PUMP CONTROLS
* No steps are taken. preset is held from the start and released after the first sel5 window.
Vpreset_in preset_in 0 pwl(0 0 10u {vdd} 3.210m {vdd} 3.211m 0)
Vstep1_in step1_in 0 pwl(0 0 10u {vdd})
Xbuf_up 0 0 0 vdd vdd up sky130_fd_sc_hd__buf_1
Xbuf_down 0 0 0 vdd vdd down sky130_fd_sc_hd__buf_1
Xbuf_step0 0 0 0 vdd vdd step0 sky130_fd_sc_hd__buf_1
Xbuf_step1 step1_in 0 0 vdd vdd step1 sky130_fd_sc_hd__buf_1
Xbuf_step2 0 0 0 vdd vdd step2 sky130_fd_sc_hd__buf_1
Xbuf_step3 0 0 0 vdd vdd step3 sky130_fd_sc_hd__buf_1
Xbuf_preset preset_in 0 0 vdd vdd preset sky130_fd_sc_hd__buf_1
Vpreset vpreset 0 0.65

* DEVICES UNDER TEST
Xosc vdd 0 ib_osc sel0 sel1 sel2 sel3 sel4 sel5 hold ref refb oscillator
Xpump vdd 0 ib_cp up down step0 step1 step2 step3 preset vpreset hold charge_pump
Xbuffer vdd 0 ib_buf hold u buffer

* PLANT INPUT
XCplant u 0 sky130_fd_pr__cap_mim_m3_1 w=70 l=70
XRplant u 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=1375

* REFERENCE LOAD
* multiplier quad gates
Cw_ref ref 0 30f
Cw_refb refb 0 30f

.save v(hold) v(u) v(ref) v(vdd)

* Gear integration, because trapezoidal ringing on the squarer's femtofarad nodes gave
* false ref edges at ff_hot.
.option method=gear

.control
tran 1u 5.81m 0 2u uic

* Crossings are found on a uniform 1 us grid. meas with from= and rise= picked
* crossings outside its interval in this deck, so it is not used for edges.
linearize v(hold) v(u) v(ref) v(vdd)
let tm = time
let hold = v(hold)
let out = v(u)
let ref = v(ref)
let supply = v(vdd)
let dt = tm[1] - tm[0]
let t0 = 10u
let tsettled = 1.21m

* MEAN AND PERIOD
* the last three periods of the sel0 window
let first = floor(0.51m / dt)
let stop = floor(tsettled / dt)
let total = 0
let i = first
while i < stop
  let total = total + hold[i]
  let i = i + 1
end
let vmid = total / (stop - first)
let pass = 0
while pass < 2
  let crossings = vector(16)
  let count = 0
  let i = first + 1
  while (i < stop) and (count < 16)
    if (hold[i - 1] < vmid) and (hold[i] >= vmid)
      let crossings[count] = tm[i - 1] + dt * (vmid - hold[i - 1]) / (hold[i] - hold[i - 1])
      let count = count + 1
    end
    let i = i + 1
  end
  if count < 4
    echo "no dither crossings at hold"
    quit 1
  end
  let ta = crossings[count - 4]
  let tb = crossings[count - 1]
  let total = 0
  let vtop = 0
  let vbottom = 10
  let i = floor(ta / dt)
  let j = floor(tb / dt)
  while i < j
    let total = total + hold[i]
    if hold[i] > vtop
      let vtop = hold[i]
    end
    if hold[i] < vbottom
      let vbottom = hold[i]
    end
    let i = i + 1
  end
  let vmid = total / (floor(tb / dt) - floor(ta / dt))
  let pass = pass + 1
end
let period = (tb - ta) / 3
let freq_khz = 1e-3 / period
let amplitude = (vtop - vbottom) / 2
let hold_mv = 1e3 * amplitude

* DITHER AT U
* First harmonic of u over the last two whole periods of hold before the end of the
* sel0 window, with preset asserted and then released. The peak is not used because the
* third harmonic shifts in phase against the first when preset changes the hold load.
let harmonics = vector(2)
let state = 0
while state < 2
  if state = 0
    let tend = tsettled
  else
    let tend = 3.81m
  end
  let k0 = floor((tend - 0.5m) / dt)
  let k1 = floor(tend / dt)
  let total = 0
  let i = k0
  while i < k1
    let total = total + hold[i]
    let i = i + 1
  end
  let vlocal = total / (k1 - k0)
  let crossings = vector(3)
  let count = 0
  let i = k1
  while (i > k0) and (count < 3)
    if (hold[i - 1] < vlocal) and (hold[i] >= vlocal)
      let crossings[count] = tm[i - 1] + dt * (vlocal - hold[i - 1]) / (hold[i] - hold[i - 1])
      let count = count + 1
    end
    let i = i - 1
  end
  if count < 3
    echo "no dither crossings at hold in state $&state"
    quit 1
  end
  let ta = crossings[2]
  let tb = crossings[0]
  let i0 = floor(ta / dt) + 1
  let i1 = floor(tb / dt) + 1
  let total = 0
  let i = i0
  while i < i1
    let total = total + out[i]
    let i = i + 1
  end
  let umean = total / (i1 - i0)
  let sine = 0
  let cosine = 0
  let i = i0
  while i < i1
    let angle = 4 * pi * (tm[i] - ta) / (tb - ta)
    let sine = sine + (out[i] - umean) * sin(angle)
    let cosine = cosine + (out[i] - umean) * cos(angle)
    let i = i + 1
  end
  let harmonics[state] = 2e3 * sqrt(sine * sine + cosine * cosine) / (i1 - i0)
  let state = state + 1
end
let amp_mv = harmonics[0]
let amp_released_mv = harmonics[1]
if (hold_mv < 5) or (amp_mv < 5) or (amp_released_mv < 5)
  echo "no dither at hold or u"
  quit 1
end
echo "dither at hold $&hold_mv mV"

* START-UP
* Slide a one-period window in eighths of a period and take the first window whose
* half swing, less its drift, reaches 90%. The drift term removes the common-mode step
* that the supply ramp couples onto hold while it settles to vpreset.
let level = 0.9 * amplitude
let width = floor(period / dt)
let step = floor(width / 8)
let i = floor(t0 / dt)
let tfound = -1
while (i + width < stop) and (tfound < 0)
  let wtop = 0
  let wbottom = 10
  let j = i
  while j < i + width
    if hold[j] > wtop
      let wtop = hold[j]
    end
    if hold[j] < wbottom
      let wbottom = hold[j]
    end
    let j = j + 1
  end
  let swing = (wtop - wbottom - abs(hold[i + width] - hold[i])) / 2
  if swing >= level
    let tfound = tm[i]
    let threshold = (wtop + wbottom) / 2 + level
    let tcross = tm[i + width]
    let k = i + 1
    while k <= i + width
      if (hold[k - 1] < threshold) and (hold[k] >= threshold)
        let tcross = tm[k - 1] + dt * (threshold - hold[k - 1]) / (hold[k] - hold[k - 1])
        let k = i + width
      end
      let k = k + 1
    end
  end
  let i = i + step
end
if tfound < 0
  echo "dither never reached 90% of its final amplitude"
  quit 1
end
let startup_ms = 1e3 * (tcross - t0)

* PHASE OF EVERY CODE
* Lag of the last ref rising edge in each window behind the hold rising crossing
* before it. The search runs backwards because the ring needs about a period to settle
* after a code change, and a window holds under three periods at ff_hot. hold is taken
* about its own mean over the last period of the window, because its level shifts when
* preset is released and drifts on leakage afterwards.
let vhalf = supply[stop] / 2
let window = 0.4m
let errors = vector(12)
let n = 0
while n < 12
  let code = n % 6
  if n < 6
    let tend = tsettled + window * code
  else
    let tend = 3.81m + window * code
  end
  let k = floor(tend / dt)
  let i = floor((tend - period) / dt)
  let total = 0
  while i < k
    let total = total + hold[i]
    let i = i + 1
  end
  let vlocal = total / (k - floor((tend - period) / dt))
  let tr = -1
  while (k > 1) and (tr < 0)
    if (ref[k - 1] < vhalf) and (ref[k] >= vhalf)
      let tr = tm[k - 1] + dt * (vhalf - ref[k - 1]) / (ref[k] - ref[k - 1])
    end
    let k = k - 1
  end
  let th = -1
  while (k > 1) and (th < 0)
    if (hold[k - 1] < vlocal) and (hold[k] >= vlocal)
      let th = tm[k - 1] + dt * (vlocal - hold[k - 1]) / (hold[k] - hold[k - 1])
    end
    let k = k - 1
  end
  if (th < 0) or (tr < 0) or (th < tend - window + period / 2)
    echo "no reference edge in window $&n"
    quit 1
  end
  let lag = 360 * (tr - th) / period
  let error = lag - 60 * code
  if error > 180
    let error = error - 360
  end
  if error < -180
    let error = error + 360
  end
  let errors[n] = abs(error)
  echo "window $&n code $&code lag $&lag"
  let n = n + 1
end

echo "freq_khz = $&freq_khz"
echo "startup_ms = $&startup_ms"
echo "amp_mv = $&amp_mv"
echo "amp_released_mv = $&amp_released_mv"
let n = 0
while n < 12
  let value = errors[n]
  echo "phase_error_deg = $&value"
  let n = n + 1
end
.endc

.end
