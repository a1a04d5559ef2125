Second harmonic of the gm-C ring over 5% at ss_cold
===================================================

The dither at u carried 4.8% second harmonic at tt, 4.5% at ff_hot and 5.3% at ss_cold, over the
5% limit, and 5.0% at tt and 0 C (oscillator bench). The former Gm-R-C ring gave about 1.5%.

Cause: each output of the ring is loaded by a diode, and the pair above it keeps the sum of the
two diode currents fixed. The common mode of a stage therefore falls with the square of the
differential swing, which puts a second harmonic of about 6% on each output. The gain stage took
out3p single-ended and passed that common mode at the same ratio as the fundamental.

A smaller ring swing (about 9% less) changed the second harmonic at ss_cold by less than 0.1 point.
Returning the grounded side of the gain capacitors to out3n directly would cancel the common mode,
but would load out3n alone with twice CG, more than its timing capacitor.

Fix: the gain capacitors CG return to a pfet follower of out3n (16 nA, lvt, its well on its
source) instead of vss, with their areas halved. The difference of out3p and out3n now sees the
gain while their common mode passes at about unity. The follower is the same device as the gain
stage's input on out3p, and both have their sources bootstrapped, so stage 3 stays balanced.

The follower's lag at 2 f_d limits the cancellation: with 10 nA the second harmonic at tt was
2.2%, with 30 nA 1.6%. 16 nA also sets the reference phase (see the note on the reference phase).
The figures with the fix (oscillator bench, schematic, level 0) are 2.0% at tt, 2.3% at ss_cold
and 1.7% at ff_hot, and over 20 mismatch samples at tt (oscillator_mm) 0.7 to 3.5%.

The lower levels keep more of the common mode relative to the fundamental, because CG shrinks
while the residue at unity does not: at level 3 the second harmonic is 4.0% at tt and 4.6% at
ss_cold. No row binds it there.
