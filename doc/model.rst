Real-number model
=================

The channel model (model/drawtune.sv) is a SystemVerilog description of the loop in real numbers,
stepped every 100 ns, around the sequencer RTL itself. It runs in Icarus. Every block is one
equation:

- Dither. ``d(t) = A_d (sin θ + h2 sin 2θ + h3 sin 3θ)`` at u, with ``θ = 2π f_d t``. The dither
  is put on hold, ahead of the buffer, larger by the buffer's roll-off and leading by its phase, so
  that it arrives at u with the measured amplitude.
- Reference. ``ref = sign(sin(θ - lag))``, with one lag for each one-hot ``sel`` index.
- Plant. ``J = k J_dc(u)``, where ``J_dc`` is the bench plant's DC curve at divider 1, read as a
  table, and k is the divider that gives the start J1. The plant's 10 MOhm and 10 pF load is
  inside the buffer's settling. For the records the optimum can move along u by ``shift`` at
  ``shift_time`` (plusargs), which reads the table at ``u - shift`` from then on.
- Coupling. A first-order high-pass of time constant ``tau_coupling`` (Cac and its bias).
- Multiplier. ``p = G ref v_coupled``, a gain and the squared reference.
- Lowpass. ``H(s) = (b2 s² + b1 s + b0) / (s³ + a2 s² + a1 s + a0)`` with unit DC gain, in
  controllable canonical state-space form, s in units of 2π 10 kHz times the tune code's scale.
  The transistor filter limits near ±300 mV at its output, which the model leaves out.
- Comparator. On the rising edge of strobe, ``dec = (y(t - t_lag) > V_res)``, where ``V_res`` is
  the residual offset after auto-zero at the comparator's input and ``t_lag`` is the path's
  large-signal lag (below).
- Charge pump. During an up or down pulse, hold ramps by one step, ``s(h) = s0 + s1 (h - 0.9 V)``
  for each direction, scaled by 0.5, 1, 2 or 4 for the step code that the sequencer's adaptive
  step gives. While preset is asserted, hold
  relaxes to vpreset with the 20 MOhm preset path's time constant, and before the start-up clamp
  lets go it equals vpreset.
- Buffer. ``u`` follows hold and the dither with one time constant ``tau_buffer``.

Parameters
----------

The model bench (model/bench.py, the command bench ``model``) measures every parameter at the
corner of its run, through the run's own models and netlists, and hands them to the model as
plusargs of the same name.

=====================  ==============================================================  ==========
Parameter              Block run                                                       Deck
=====================  ==============================================================  ==========
f_d, A_d, h2, h3,      Channel in reset with preset asserted, last two whole dither      channel.inc
lag0                   periods before preset falls, at u (the other five lags keep
                       their nominal 60, 120, 180, 240 and 300 degrees)
J_dc(u)                Plant alone, DC sweep 0.3 to 1.5 V at divider 1                 plant.sp
tau_coupling, G        AC of the multiplier and lowpass with the reference held high,  blocks.sp
a0..a2, b0..b2         metric pins to pair gates and pair gates to filter output
tau_buffer             AC of the buffer with the plant on u, phase at f_d              blocks.sp
s0, s1 (up and down)   Charge pump with Cc's capacitance and the buffer, 25 up and     steps.sp
                       25 down pulses from 250 mV below u_opt
V_res                  Comparator offset bench, residual after auto-zero               comparator_offset.sp
t_lag (path_lag)       Multiplier, lowpass and comparator with the slot clocks, J1     ramp.sp
                       ramped from 50 mV through zero at 4 mV a decision
v_noise (records)      .noise of the static path at the lowpass output                 blocks.sp
=====================  ==============================================================  ==========

The lowpass transfer is fitted by linear least squares on ``N - H D`` (Levy), reweighted by the
last denominator, from 20 Hz to 60 kHz. At tt the poles are at -1341 ± 3336j Hz and -2840 Hz
and the zero pair at 18.7 kHz, with a largest deviation under 0.1% of the DC gain (the sign-off
run of revision 2a8586e, schematic blocks and extracted comparator).

The transistor path lags its own linear fit when J1 falls from a large value. In the ramp deck
the lowpass output sits on its limit (160 to 165 mV at the three corners) while J1 falls from
50 mV, and then crosses zero later than the fitted path does on the same tone, both read at the
strobes. The difference is ``path_lag`` (table below). With a 5 mV step the loop came through the
optimum slowly and the lag hardly showed, but at 20 mV a decision it costs one more decision of
overshoot. The model therefore hands the comparator the fitted output ``path_lag`` late. It is a
large-signal effect: the same deck run by hand at tt with the tone and its ramp scaled to 5 mV
gave 6.4 us. The model, which applies it at every level, slightly overstates the loop delay at
lock.

Agreement
---------

Lock time is defined once, in benches/measure.py: the first time after which u, averaged over
the dither period before it, stays within 25 mV of u_opt until the end of the run. The bench runs
the transistor channel once from 250 mV below u_opt with J1 = 50 mV (the channel_lock deck with one
start side), then the model from the same start, and prints ``lock_time_error_pct``, the
difference of the two lock times relative to the transistors'.

======== ================ =========== ===== ============
Corner   Transistors, ms  Model, ms   Error path_lag, us
======== ================ =========== ===== ============
tt       2.160            2.258       4.5%  62.5
ss_cold  2.292            2.223       3.0%  64.5
ff_hot   2.021            2.000       1.0%  25.7
======== ================ =========== ===== ============

These figures come from ``signoff sim signoff/drawtune.toml model --corner CORNER`` at each corner
on the revision that added the adaptive step, on the schematic with the comparator extracted.
Without path_lag the same runs gave 18.1%, 25.3% and 17.2% (the model at 1.77, 1.71 and 1.67
ms). With the fixed step, the sign-off run of revision 2a8586e had given 3.8%, 2.2% and 6.6%. A
model run takes under a second; the bench's CPU time is almost all in the transistor closed loop.

Planted fault
-------------

The planted circuit fault tests/faults/lowpass_zero_cap.patch draws the lowpass's floating
capacitors ten times too large. dither_purity catches it at every corner (28.6, 31.9 and 22.0 dB
at tt, ss_cold and ff_hot, against at least 40 dB, on a patched copy with
``signoff sim signoff/drawtune.toml dither_purity``). It moves the model too: the block decks of
the model bench on the same patched copy at tt (``--blocks-only``) fit the zero pair at 6.1 kHz
instead of 18.7 kHz and the poles at -915 ± 3023j Hz and -2832 Hz.

Records
-------

``make model-records`` runs the block decks at each corner (tools/model_records.toml) and then
the model alone, to 8 ms, for every run length K of the adaptive step from 4 to 16: from 250 and
400 mV below and above u_opt at every gain code, and from 250 mV below with the optimum moved
140 mV up at 3.5 ms. It writes doc/model_records.rst, which states the rule that chose K and was
made on the revision that added the adaptive step. These runs draw the comparator's input noise
afresh for every decision from the .noise estimate of the static path (``v_noise``, fixed seed),
which the transistor transient and the agreement run do not have. The records run outside CI and
took 18 minutes of wall time and 42 CPU minutes.

- From K = 12 on, the lock times and errors are the same at every corner, because the step never
  rises once it has reached the gain code. At gain code 1 the model locks in 2.26 to 2.72 ms at tt, 2.22 to 2.57
  ms at ss_cold and 1.97 to 2.46 ms at ff_hot over the four starts, the slowest from 400 mV.
- Shorter run lengths raise the step again near the optimum. From K = 9 to 11 the step rises once
  after reaching the gain code at tt and ss_cold, and from K = 6 to 8 several times, which delays
  lock. At K = 4 the step toggles between 10 and 20 mV at every corner, 15 to 19 times in a run,
  and the channel does not lock at tt and ss_cold (P1).
- Gain codes 2 and 3 keep the limit cycle of a 10 or 20 mV step, which leaves the 25 mV band at tt
  and ss_cold, as with the fixed step. At ff_hot code 2 locks.
- After the optimum moves 140 mV, the step rises after K equal decisions and the channel re-locks
  in 1.3 to 1.8 ms at gain codes 0 and 1 with K = 12. Longer run lengths move the re-lock by up to
  0.3 ms, in either direction.
