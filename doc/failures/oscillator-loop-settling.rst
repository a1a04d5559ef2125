Amplitude loop still settling after 0.75 ms
===========================================

This note concerns the gm-C ring that is kept on branches osc-gmc, loop, path and gmc2 and is not
yet in the product (doc/gm_c_oscillator.rst).

With the first proportional-integral loop, the dither at hold came within 2% of its final amplitude
0.89, 0.86 and 1.09 ms after the ramp at tt, ss_cold and ff_hot. The bias, a faster start and the loop filter were tried in turn.

All figures below come from the schematic, in copies of the oscillator bench's deck with sel0 and
preset held, run to 1.22 ms and measured with settling_time and startup_time of benches/measure.py
(the final amplitude over the last three periods before 1.21 ms). The present cell gives 0.887,
0.861 and 1.085 ms there.

Slow bias
---------

For the first 0.2 ms the ring cannot oscillate at all. The bias cell sinks 10 nA from ibias, which
carries about 2 pF of pfet gate, so ibias takes 0.2 ms to fall from vdd to its 0.99 V at tt. nbias
is fed 2 nA and reaches its working point only after 0.3 ms.

- A 12 x 20 um nfet gate from ibias to vss starts ibias below its working point, where its own
  diode lifts it at once. Start-up went from 0.47 to 0.38 ms and settling from 0.89 to 0.76 ms at
  tt, ss_cold stayed at 0.86 ms, and at ff_hot the ring stopped for good.
- With that, nbias at 6 nA, or a 4 x 10 um pfet gate from vdd onto nbias, stopped the ring at tt
  as well.

Wind-up of the integrator
-------------------------

The rectifier is slow to pull trim down. At zero swing the ring side holds six units against 6.8
at ring_cm, so only about 1 nA of its 16 nA tail is left to discharge the 2.2 pF integrator, some
0.45 V/ms. Whenever the ring runs ahead of the rectifier at start-up (a live ring with nbias or the
mirror still coming up), the swing overshoots two to three times, trim winds up to 0.8 V, the ring
dies, and it stays off for longer than the run.

With the faster ibias, a 36 MOhm zero resistor, a 4 x 10 um nfet gate from the mirror's gate to
vss (the mirror then starts low, so trim is not dragged down while it settles) and 4 nA for the
cascode bias, settling came to 0.68 ms at tt and 0.81 ms at ss_cold, and the ring again stopped at
ff_hot. There trim fell only from 0.82 to 0.52 V between 0.18 and 1.14 ms.

Loop filter alone
-----------------

With the bias as drawn:

=============================== ======= ======= ======= ================================
Filter                          tt      ss_cold ff_hot  Envelope
=============================== ======= ======= ======= ================================
24 MOhm, 2.2 pF (drawn)         0.887   0.861   1.085   overshoot 1.9 times at 0.43 ms
36 MOhm, 2.2 pF                 0.888   0.910   1.142
=============================== ======= ======= ======= ================================

With the faster ibias at tt, 1.5 pF swung for good (0.39 to 1.35 of the final swing over 1.2 ms),
72 MOhm still swung by 15% at 1.1 ms, and 48 MOhm with 4.4 pF had not settled by 1.2 ms. The envelope after
start-up rings at about 2 to 3 kHz, so the crossover lies near the 3 kHz zero rather than three
times above it. The crossover was not measured on its own.

Sensitivity to the rectifier's offset
-------------------------------------

A 1 mV source in the gate of the ring_cm group raised the ring from 20.6 to 23.9 mV and the dither
at u from 95.6 to 110.7 mV (16%). The same 1 mV in the gate of the mirror's output device raised
the dither by 9%. The kit's threshold coefficient for the lvt nfet (5.456 mV um) gives about
0.54 mV for the two groups together, so the groups alone account for most of the 9.1 mV sigma over
the mismatch samples. The balance sits at only 14% above the ring side's DC current, which is also
why the discharge current is so small.

Two larger versions were tried in copies of the deck at tt. The mirror as four fingers a side
moved the ring to 19 mV and left the envelope ringing by 10 to 25% to the end of the run. With
that mirror and the ring_cm group drawn 7.8 x 16 um (four times the area at the same W/L), the
loop balanced at 46 mV, and W from 7.7 to 9.2 um did not bring it near 20.6 mV. Neither was kept,
and the spread over the mismatch samples is unchanged.

Fix, at the corners
-------------------

The cell now combines the changes that held together at tt, ss_cold and ff_hot:

- the 12 x 20 um gate on ibias, and nbias at 6 nA from six units
- the 4 x 10 um gate on the mirror's gate, and the cascode bias at 4 nA
- 0.4 pF from vdd to ring_cm, which lifts ring_cm with the supply, so the poly's capacitance no
  longer leaves it below the outputs while they come up
- a 36 MOhm zero resistor, so the zero sits near 2 kHz
- the ring_cm group at W = 3.91 um instead of 3.9, which brings the ring back to 20.6 mV at tt
  (a change of 0.04 um moves it by 7%)

The oscillator bench (``signoff sim signoff/drawtune.toml oscillator --corner C``, schematic)
then gives settle_ms of 0.578, 0.694 and 0.648 at tt, ss_cold and ff_hot, and start-up of 0.41,
0.42 and 0.52 ms.

Not fixed. At the crossing ss_cold_rc_high (``signoff sim tools/crossings.toml oscillator
--corner ss_cold_rc_high --at level=0``) the ring overshoots three times at 0.24 ms, trim winds up
to 0.74 V and the ring is off from 0.4 to 1.05 ms, so the bench finds no dither to measure. The
cell before these changes started there at 0.88 ms and settled at 1.20 ms. In copies of the deck,
0.6 pF on ring_cm instead of 0.4 pF lets that crossing start (0.94 ms settling), but ff_hot then
settles at 0.85 ms. The
wind-up needs a clamp on the integrator, or a rectifier that balances at a larger share of its
tail, before the start can be made robust. The other five crossings settle within 0.59 to
0.67 ms.

The crossing now starts and settles, with the poly tap shortened, the 0.4 pF on ring_cm removed
and the loop filter changed to 24 MOhm and 1.8 pF (see the note on the ring staying off after the
start-up burst). The cause there was the lag of ring_cm rather than the integrator's wind-up.
