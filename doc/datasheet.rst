drawtune datasheet
==================

drawtune is one channel of a dither extremum-seeking controller on SKY130 (sky130_fd_pr, 1.8 V
devices). It trims an actuator voltage u to the maximum of a photodiode metric J and locks within
5 ms on 1.98 uW.

A sinusoidal dither near 10 kHz rides on u. The metric's return is AC-coupled into a chopped
Gilbert multiplier, whose reference is a squared copy of one of the ring's phases, and a
third-order elliptic gm-C lowpass turns the product into a gradient estimate. An auto-zeroed
comparator takes its sign once every 50 us, and the sequencer steps a current-steering charge pump
on the hold node by that sign in the next slot. The step starts at 20 mV when preset falls, drops
one code on every reversal of the decision down to the gain pins' step, and rises one code after 12
equal decisions in a row. A two-stage Miller buffer drives u from the hold
node. Every block runs in weak inversion from one 100 nA bench reference. After reset the hold
node is preset to vpreset through 20 MOhm for 16 decision periods, while the ring starts.

Pins
----

==================== ============= =================================================================
Pin                  Kind          Use
==================== ============= =================================================================
vdd, vss             supply        1.62 to 1.98 V
iref                 analog in     100 nA from the bench, sunk into the bias cell
clk                  digital in    40 kHz, 50% duty
rst_n                digital in    asynchronous; low clears the logic and holds preset
metric_p, metric_n   analog in     differential metric, any DC level from 0.2 to 1.5 V
vpreset              analog in     static preset level of the hold node
phase_sel[1:0]       digital in    reference phase 0, 120 or 240 degrees (code 3 is 0 degrees)
phase_inv            digital in    adds 180 degrees to the reference
gain[1:0]            digital in    final step 2.5, 5, 10 or 20 mV a decision (code 1, 5 mV, is nominal)
lpf_tune[1:0]        digital in    lowpass bias scale 1.00, 1.08, 0.93 or 1.12 (code 0 is nominal)
level[1:0]           digital in    dither level, decoded but not used by the present oscillator (code 0)
u                    analog out    control voltage, 0.55 to 1.25 V into 10 pF and 10 MOhm
==================== ============= =================================================================

The slot table, reset and the decodes are in the sequencer notes (doc/sequencer.rst).

Rows
----

Every binding row of the specification and every project row is in the table below, at each of
the three corners: tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, low R and C) and ff_hot (1.98 V, 70 C,
high R and C). Each figure comes from the whole signoff run named in the table's first line. The
comparator is simulated from its extracted layout (capacitance only) in every bench, and every
other block from its schematic. signoff's netlist column says "schematic" for every transistor
row, because the configuration is of kind models. model_agreement compares the model with those
same transistor netlists.

.. include:: datasheet_rows.rst

Lock
----

.. image:: lock_corners.png

u locks from 250 mV below and above u_opt at every corner. The step is 20 mV when preset falls
and drops one code at every reversal of the decision, down to the gain pins' 5 mV, so u slews to
the optimum in about 0.7 ms and settles into the limit cycle of the final step. Lock time, as
benches/measure.py defines it (u averaged over a dither period stays within 25 mV of u_opt until
the end), is 1.58 to 2.28 ms on transistors from either side (the project row lock_time, at most
2.6 ms, in the run named in the table), against 2.7 to 3.9 ms with the former fixed step, and the
model agrees within 1.0 to 4.5% from the lower side (doc/model.rst). These lock times are for the
bench plant (benches/plant.spice), whose metric pins do not fall while u rises at power-up. A
metric pin that falls by a few hundred mV while u rises holds that pin's AC-coupled multiplier
input below its bias until the coupling follower restores it, so lock then takes longer than the
2.6 ms of lock_time, while the lock row's 25 mV at 5 ms still holds. The model's records
(doc/model_records.rst) give lock time and the error at 5 ms against the run length K, the start
offset, the gain code and a 140 mV move of the optimum, and chose K = 12. Gain codes 2 and 3 end
in a limit cycle wider than the 25 mV band at tt and ss_cold, as with a fixed step.

Dither
------

The dither amplitude is set open loop, with no amplitude control. The specification's gm-C ring
with an amplitude loop and level pins is not in the product yet (doc/gm_c_oscillator.rst), so the
level pins are decoded but select nothing. Each ring stage is a pfet pair
on 48 MOhm poly loads whose tail is partly the VGS of an lvt diode across 64 MOhm of the same
poly, so the swing varies less with the poly and the thresholds than with a fixed tail. A follower copies the third stage onto Cc (4.6 pF),
which takes 0.94 of the 4.9 pF on the hold node. The buffer passes it to u with a time constant of
2.8 to 4.0 us (the model bench's fit).

======== ========= ======== ======== =========
Corner   f_d, kHz  A_d, mV  H2, %    H3, %
======== ========= ======== ======== =========
tt       9.38      108.6    1.52     7.32
ss_cold  12.50     107.9    1.61     6.68
ff_hot   7.21      106.8    1.46     7.29
======== ========= ======== ======== =========

A_d, H2 and H3 are the first harmonic at u with preset asserted, and the second and third relative
to it, over whole dither periods (oscillator bench). The third harmonic is the ring's own
limiting. A second harmonic moves the lock point, so it is held under 5%. Over the six crossed
corners of process, supply, temperature and poly and MIM spread the dither at u stays between
90.7 mV (ff, 70 C, res and cap low) and 122 mV (ss, 0 C, 1.62 V, res and cap high), above the
project's 88 mV (doc/crossings.rst, ``make crossings`` on the circuits of revision a5d29cb).

.. image:: dither_spectrum.png

Gradient path
-------------

.. image:: lowpass_response.png

The lowpass keeps at least 50.2 dB of attenuation at 2 f_d at every corner with nominal tune, and
at least 42.8 dB over every tune code. The path offset, referred to the metric's first harmonic, is
-0.06 mV mean with a sigma of 0.15 mV over the 20 mismatch samples at tt, found by a
successive-approximation search of the two trips (doc/path_offset_search.rst).

Far from the optimum the path is driven many times past its linear range. A pair of lvt nfets
across the multiplier's outputs (the lowpass's first node) holds them within about 0.35 V of each
other there, where they parted by up to 0.8 V without it. For small signals the clamp lowers the
path gain by 1.4% at ff, 70 C and by under 0.1% at tt and at ss, 0 C (AC of the multiplier and
lowpass with the reference held high, schematic).

.. image:: path_offset_histogram.png

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so no row includes
noise. The model bench estimates it from .noise on the static path (multiplier and lowpass with
the reference held high, 10 Hz to 100 kHz): 4.0 mV rms at the lowpass output at tt, 4.1 mV at
ss_cold and 2.4 mV at ff_hot. Referred to the metric's first harmonic through the chopped path gain
this is 0.18 mV rms at every corner, under 2% of the small-metric case's 10 mV. It is an estimate:
chopping folds noise around f_d and its harmonics, which a static analysis does not show, and the
comparator's own noise is not in it.

Power
-----

1.98 uW at 1.8 V, 27 C and tt with u near 0.9 V, the buffer's load current, the bias mirrors and
the sequencer included, and the plant and the bench reference excluded (1.976 uW in the run named
in the table, under the project's budget of 2.5 uW). By block (doc/power_blocks.rst, ``make
power-blocks`` on the circuits of revision a5d29cb, a run separate from the sign-off run, before
the multiplier's output clamp, the clamp's re-arm device and the adaptive step). With the adaptive
step the same command gave 1.980 uW: the charge pump drew 40.1 nA in the window just after preset
falls, where the step is still 20 mV, and the sequencer 39.3 nA.

=================================  ==========  ========
Block                              Current nA  Power uW
=================================  ==========  ========
oscillator, phase switch, squarer  314.8       0.567
multiplier and its coupling bias   118.6       0.213
lowpass                            21.1        0.038
comparator                         132.4       0.238
charge pump                        22.0        0.040
buffer, with the plant's load      426.1       0.767
kit buffers on the logic outputs   6.3         0.011
sequencer                          23.8        0.043
Total                              1065        1.917
=================================  ==========  ========

Layout
------

.. image:: comparator_layout.png

The comparator, with its switches and hold capacitors, is drawn by layout/comparator.py with a
common-centroid input pair. It passes DRC in KLayout and Magic and LVS, and every bench simulates
its extraction. The sequencer goes through the stock OpenROAD flow for sky130hd: after routing its
setup slack is 1245 ns and its hold slack 0.346 ns at the slow and fast corners with a 5% derate,
with no routing or antenna violation. The flow repairs hold with a 0.35 ns margin.

Not checked
-----------

- Noise in any transient figure (see Noise).
- The crossed corners of process, supply, temperature and poly and MIM spread only by
  ``make crossings``, outside CI (doc/crossings.rst, on the circuits of the run named in the
  table). channel_lock ran at two of them and locked within 10.4 and 10.8 mV, but at ss, 0 C,
  1.62 V with the poly and MIM high it took 3.2 and 3.5 ms, over the 2.6 ms of lock_time. There
  the dither reaches 122 mV, over the 115 mV of dither_level_default. The other channel decks were
  not run at the crossings.
- The blocks other than the comparator are not drawn, so only the comparator's figures include
  layout parasitics. The sequencer's layout is not checked by LVS (the flow's ``make lvs`` fails as
  installed).
- A supply dip that stops short of zero. After a dip to zero the start-up clamp holds again
  (power_cycle, 10 ms off), but a dip that leaves vdd above the re-arm device's threshold leaves
  part of the timer's charge.
- Mismatch in the model: the model bench runs at the three corners without mismatch.
- The comparator's residual offset without mismatch is -2.5, -1.5 and -4.8 mV at its input at tt,
  ss_cold and ff_hot when it is driven from the lowpass's output impedance (doc/comparator_offset.rst),
  against 0.05 to 0.70 mV from a 200 kOhm source. Its cause is not analysed further here. path_offset
  drives the comparator from the lowpass itself, so its figure includes it.
