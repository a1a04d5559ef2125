Second harmonic of the gm-C ring over 5% at ss_cold
===================================================

The dither at u carries 4.7% second harmonic at tt, 4.5% at ff_hot and 5.3% at ss_cold, over the
5% limit, and 5.0% at tt and 0 C (oscillator bench). The former Gm-R-C ring gave about 1.5%.

Cause: each output of the ring is loaded by a diode, and the pair above it keeps the sum of the
two diode currents fixed. The common mode of a stage therefore falls with the square of the
differential swing, which puts a second harmonic of 6% on each output. The gain stage takes
out3p single-ended and passes it at the same ratio as the fundamental.

Tried: a smaller ring swing (about 9% less) changed the second harmonic at ss_cold by less than
0.1 point, so the common mode of the diodes is not the whole source. Taking the gain stage from
out3p against out3n would cancel the common mode, but its capacitor then loads out3n alone with
twice its value, more than the timing capacitor, and was not built.

Not fixed. The row dither_second_harmonic fails at ss_cold.
