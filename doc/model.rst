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
  inside the buffer's settling.
- Coupling. A first-order high-pass of time constant ``tau_coupling`` (Cac and its bias).
- Multiplier. ``p = G ref v_coupled``, a gain and the squared reference.
- Lowpass. ``H(s) = (b2 s² + b1 s + b0) / (s³ + a2 s² + a1 s + a0)`` with unit DC gain, in
  controllable canonical state-space form, s in units of 2π 10 kHz times the tune code's scale.
  The transistor filter limits near ±300 mV at its output, which the model leaves out.
- Comparator. On the rising edge of strobe, ``dec = (y > V_res)``, where ``V_res`` is the
  residual offset after auto-zero at the comparator's input.
- Charge pump. During an up or down pulse, hold ramps by one step, ``s(h) = s0 + s1 (h - 0.9 V)``
  for each direction, scaled by 0.5, 1, 2 or 4 for the gain code. While preset is asserted, hold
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
v_noise (records)      .noise of the static path at the lowpass output                 blocks.sp
=====================  ==============================================================  ==========

The lowpass transfer is fitted by linear least squares on ``N - H D`` (Levy), reweighted by the
last denominator, from 20 Hz to 60 kHz. At tt the poles are at -1341 ± 3336j Hz and -2840 Hz
and the zero pair at 18.7 kHz, with a largest deviation under 0.1% of the DC gain (the sign-off
run of revision 2a8586e, schematic blocks and extracted comparator).

Agreement
---------

Lock time is defined once, in benches/measure.py: the first time after which u, averaged over
the dither period before it, stays within 25 mV of u_opt until the end of the run. The bench runs
the transistor channel once from 250 mV below u_opt with J1 = 50 mV (the channel_lock deck with one
start side), then the model from the same start, and prints ``lock_time_error_pct``, the
difference of the two lock times relative to the transistors'.

======== ================ =========== =====
Corner   Transistors, ms  Model, ms   Error
======== ================ =========== =====
tt       2.927            3.037       3.8%
ss_cold  2.917            2.854       2.2%
ff_hot   3.947            3.686       6.6%
======== ================ =========== =====

These figures come from the sign-off run that .ci/run made on a clean clone of revision 2a8586e,
on the schematic with the comparator extracted. A model run takes under a second; the bench's CPU
time is almost all in the transistor closed loop. The model has no limiting in the lowpass, and
the multiplier's output clamp, added in that revision, moved the transistor lock times by under
0.05 ms.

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
the model alone from each start offset, start J1 and gain code, to 10 ms. It writes
doc/model_records.rst, which was made on the revision that added it. These runs draw the comparator's input noise afresh for every decision
from the .noise estimate of the static path (``v_noise``, fixed seed), which the transistor
transient and the agreement run do not have.

- Lock time grows by 0.8 to 0.9 ms for every 100 mV of start offset at tt and ss_cold, and by
  1.2 ms at ff_hot, where the step is smaller and the dither slower. At ff_hot a start 400 mV off
  locks only after 5 ms.
- Lock time does not depend on the start J1 from 3 to 50 mV. The comparator takes only the sign
  of the lowpass output, so while u slews the decisions are the same at any metric gain, and the
  noise flips decisions only near u_opt. The error at 5 ms stays within 12 mV at every J1 and
  shows no trend with it.
- Only gain code 1 (5 mV a decision) is designed for. At 2.5 mV the slew takes about 5 ms at tt
  and longer at ff_hot. At 10 and 20 mV the limit cycle, about 2.5 steps, leaves the 25 mV band
  at tt and ss_cold. At ff_hot, where the step is about 4.2 mV at code 1, code 2 locks in 2.3 ms.
