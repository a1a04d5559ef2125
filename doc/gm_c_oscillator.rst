The gm-C dither oscillator, not yet in the product
==================================================

The specification asks for a three-stage gm-C ring with amplitude control, and the design review
of the finished specification (F10, F11) and of the plan (P2, P3) asks for a ring kept near its
linear range, a proportional-integral amplitude loop and a ratio-set gain stage whose ratio the
level pins switch. We built that ring in four attempts: a first cut, then two revisions made side
by side on separate sections of the cell, one of the amplitude loop (branch loop) and one of the
gain stage and squarer (branch path), and then a fourth revision of the rectifier and the start
(branch gmc2, on the loop revision). It tracks the lowpass and is far
cleaner than the Gm-R-C ring, but its amplitude and its reference phase over mismatch miss rows
that the Gm-R-C ring meets, so the product keeps the Gm-R-C ring for now. The gm-C cell
is kept on branch osc-gmc (first cut, 0ed56a9), with the loop revision on branch loop (f10f4d9),
the gain-stage and squarer revision on branch path (5271bff) and the rectifier revision on branch
gmc2 (170b581). The merge commits of main record these branches, so every commit named here is
reachable from main. signoff/pending holds the item.

The cell
--------

- Ring: three lvt pfet pairs at 3 nA a side (L = 4 um, gm/ID 22) into MIM capacitors, with a diode
  and a tail-fed cross pair as the load of each output. The ring swings about 20 mV single-ended.
  f_d follows gm/C of the same devices and capacitors as the lowpass.
- Amplitude loop: six lvt nfets on the ring outputs against seven on the ring's common mode, so the
  pair balances where the mean of exp(v/nUT) over the six phases is 7/6. The error current drives
  followers that feed the cross pairs' tails, through a 24 to 36 MOhm and 2.2 pF zero.
- Gain stage: a 60 nA OTA with capacitive feedback, gain of about 5 from out3p, with MIM segments
  on its grounded side switched by the one-hot level lines (1, 0.8, 0.65 and 0.5 of the default).
- Phase switch and squarer as in the Gm-R-C ring, with a larger squarer pair.
- The amplitude reference was chosen from the measurements in doc/oscillator_reference.rst.

Attempts
--------

All figures are from the schematic, oscillator bench (``signoff sim signoff/drawtune.toml
oscillator --corner C``) at tt, ss_cold and ff_hot, and oscillator_mm over 20 samples at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Gm-R-C ring (product)
     - 1: first cut
     - 2: loop revision
     - 3: gain stage and squarer
     - 4: rectifier and start
   * - f_d, kHz
     - 6.5 to 13.5
     - 7.21 to 12.50
     - 8.51 to 10.46
     - 8.49 to 10.44
     - 8.35 to 10.42
     - 8.62 to 10.45
   * - dither at u, level 0, mV
     - 88 to 115
     - 106.7 to 108.6
     - 90.4 to 99.5
     - 92.1 to 99.0
     - 95.2 to 99.6
     - 93.2 to 102.6
   * - dither at u over 20 samples, mV
     - 88 to 115
     - 97.7 at least
     - 79.3 to 114.1
     - 70.7 to 113.9
     - 82.7 to 117.6
     - 82.6 to 108.7
   * - settling within 2%, ms
     - 0.75 at most
     - no loop
     - 0.86 to 1.09
     - 0.58 to 0.69
     - 0.82 to 0.90 (first-cut loop)
     - 0.57 to 0.69
   * - second harmonic, %
     - 5 at most
     - about 1.5
     - 4.55 to 5.31
     - 3.62 to 4.75
     - 1.65 to 2.30
     - 3.77 to 4.17
   * - third harmonic, %
     - 3 (target)
     - 6.7 to 7.3
     - 0.54 to 0.66
     - 0.36 to 0.41
     - 0.32 to 0.53
     - 0.37 to 0.49
   * - reference phase over 20 samples, deg
     - 20 at most
     - met
     - up to 50.4
     - up to 34.4
     - up to 23.3
     - up to 35 (first-cut squarer)
   * - MOS devices
     -
     - 48
     - 86
     - 88
     - 88
     - 89

What stands in the way
----------------------

- The rectifier balances on a few mV of gate voltage. A 1 mV offset between its two device groups
  moves the dither by 9 to 16%, so the dither spreads with sigma 7.7 to 11.5 mV over the samples.
  Larger devices moved the balance point and the loop's damping. Gain ahead of the rectifier, so
  that it compares tens of mV, is the next step (doc/failures/oscillator-loop-settling.rst).
- At the crossing ss, 0 C, 1.62 V with res and cap high, the loop revision overshot three times at
  start and the ring stopped until after 1 ms. The cause was the ring's common-mode tap lagging
  the outputs, which the rectifier read as swing. The rectifier revision shortens the tap and
  cascodes the rectifier's mirror, which also took the supply out of the dither, and then starts
  and settles within 0.52 to 0.69 ms at the three corners and the six crossings
  (doc/failures/oscillator-ring-cm-lag.rst, oscillator-mirror-supply.rst).
- With the rectifier's groups doubled, the spread over the samples fell from 11.5 to 7.7 mV sigma.
  Without mismatch in the rectifier and its mirror it is 3.0 mV, so the rectifier still carries
  most of it (doc/failures/oscillator-rectifier-offset.rst).
- The second harmonic came from the third stage's own common mode, which the single-ended gain
  stage passed. The path revision returns the gain capacitors to a follower of out3n, so the
  common mode passes at about unity, and h2 fell to 1.65 to 2.30% (doc/failures/oscillator-second-harmonic.rst,
  oscillator-level-switches.rst).
- The reference phase outliers came in about equal parts from the squarer's offset against taps of
  only 40 mV differential, from DC offsets between complementary ring outputs (8.2 mV in one
  sample) and from the mismatch bench's period read while the loop still settled. A larger squarer
  mirror brought the worst of 240 values from 49.9 to 23.3 deg, and the ring's output offsets remain
  (doc/failures/oscillator-phase-mismatch.rst). AC-coupled taps or larger ring loads are the next
  step.
- The path revision raised the power-up excursion at tt from about 100 to 227 mV (under the 300 mV
  row at every corner run), because the ring's start-up burst now reaches u at full gain.
- Notes on the first cut: doc/failures/oscillator-loop-start.rst,
  oscillator-operating-point.rst and oscillator-rectifier-drains.rst.

What the product keeps
----------------------

The Gm-R-C ring on xhigh poly loads (cells/oscillator.spice) meets every oscillator row at the
locked corners and over the samples. Its frequency and swing rest on the xhigh poly, whose
temperature coefficient the kit's model set drops (F10), and its swing is set open loop (F11).
The sequencer decodes the level pins and the top cell drives them, but no circuit uses them yet.
