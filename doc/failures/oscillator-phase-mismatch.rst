Reference phase of the gm-C ring over 20 degrees in mismatch samples
====================================================================

At the three corners every sel code stays within 11.8 degrees of its nominal lag (oscillator
bench), but over the 20 mismatch samples at tt 28 of the 240 values exceed 20 degrees, up to 50.4
in sample 12 (oscillator_mm).

What we know: the ring's taps swing about 40 mV differential, against about 210 mV for the former
ring, so the same input offset of the squarer turns into about five times more phase. Its pair was
made four times larger (8 x 2 um). On an earlier version of the cell (before the squarer's keeper
was restored to 12 units), sample 12 was rerun with the ring's taps saved. Measured from the last
reference edge of each window against the period of that window, the lags stayed within 16 degrees
of nominal, while the bench's measurement of the same run, which uses the period from the start of
the run, reported up to 40 degrees. The cause of the difference was not found.

Not fixed.
