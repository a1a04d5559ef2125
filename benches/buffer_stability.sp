buffer loop phase margin at u = 0.55, 0.9 and 1.25 V

.include cells/bias.spice
.include cells/buffer.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vref_supply ref_supply 0 {vdd}
iref ref_supply iref 100n
xbias vdd 0 iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf bias

* HOLD NODE
* The follower feeds back inside the cell, so the loop gain is taken as u / (hold - u),
* which is exact for unity feedback because the input gates draw no current.
vhold hold_source 0 dc 0.9 ac 1
rhold hold_source hold 10k
chold hold 0 5p

xbuffer vdd 0 ib_buf hold u buffer

* PLANT INPUT
rplant u 0 10meg
cplant u 0 10p

.save v(hold) v(u)
.control
option noinit
foreach level 0.55 0.9 1.25
  alter vhold dc = $level
  ac dec 40 10 100meg
  let loop = v(u) / (v(hold) - v(u))
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  let unity = 0
  meas ac unity when loop_db = 0 fall = 1
  if unity = 0
    echo "no unity-gain crossing at u = $level V"
    quit 1
  end
  meas ac crossing_phase find loop_phase at = unity
  let margin = 180 + crossing_phase
  echo "phase_margin_deg = $&margin"
end
quit 0
.endc
.end
