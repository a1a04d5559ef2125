Reference phase of the gm-C ring over 20 degrees in mismatch samples
====================================================================

At the three corners every sel code stayed within 13.6 degrees of its nominal lag (oscillator
bench), but over the 20 mismatch samples at tt 28 of the 240 values exceeded 20 degrees, up to
49.9 in sample 12 (oscillator_mm).

Cause
-----

Sample 12 was rerun from its deck with the ring outputs, the switch busses and the squarer's
nodes saved, and each lag split into the lag of the tap's zero crossing behind hold and the delay
from that crossing to the ref edge. The worst value (code 5, preset asserted) was made of three
parts:

- The squarer lagged its taps by 6.2 to 7.6 us (22 to 27 degrees) at every code, against about
  1.6 us in the nominal run. A lag common to all codes is the squarer's input offset, and its
  1 x 2 um mirror was the smallest matched pair in it.
- out2p sat 8.2 mV above out2n, which moved the crossings of codes 2 and 5 by about 12 degrees in
  opposite directions. The other complementary pairs were 1.6 and 4.2 mV apart.
- The bench converts time to degrees with the period of the sel0 window from 0.51 to 1.01 ms. The
  amplitude loop was still settling there, and the period grew from 93 to 101.5 us, so the
  bench's 98.1 us was 3.4% short and added 12 degrees at code 5. This was the difference between
  the window-by-window lags and the bench noted earlier.

The ref edges were clean. Within each window the rising edges came one period apart, apart from
one early edge just after a code change, which the measurement does not use. The snap current
acts only while csecond is low, so it delays the falling edge of cfirst and not the edge that
makes ref rise.

Preset also moves every lag. While it is asserted the 20 MOhm path and the 4.9 pF on hold give
hold about 9 degrees of lead over the drive, which is gone after release.

Fix
---

- The squarer's mirror is 2 x 8 um instead of 1 x 2 um, and its tail 24 nA instead of 16 nA.
- The follower that returns the gain capacitors to out3n runs at 16 nA. Its lag delays the dither
  by a few degrees, which centres the preset and released lags at tt (about +4 and -5 degrees)
  instead of +9 and 0.

With the second-harmonic fix in place, the period of the sel0 window agrees with the later
windows within about 1%.

Over 20 samples at tt (``signoff sim signoff/drawtune.toml oscillator_mm --corner tt --samples
20``, schematic) the worst error is 23.3 degrees, with 2 of the 240 values over 20. The rest of
the spread is the DC offset between complementary ring outputs: in sample 15 codes 2 and 5 err by
-14 and +16 degrees with preset asserted. The squarer cannot remove it without AC coupling of the
taps or a duty-cycle loop, which were not tried. A squarer pair of 16 x 2 um in place of 8 x 2 um
gave 23.8 degrees with 5 values over 20 in the same run and was dropped.

Not fixed. reference_phase_mismatch still fails.
