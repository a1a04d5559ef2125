Dither overshot twice its final amplitude at start-up
=====================================================

This note concerns the gm-C ring that is kept on branches osc-gmc, loop, path and gmc2 and is not
yet in the product (doc/gm_c_oscillator.rst).

The first amplitude loop started the ring from its integrator at vss. The dither reached 2.2 times
its final amplitude near 0.45 ms, fell to half, and came within 2% only after 1.1 to 1.3 ms.

Cause: the rectifier compares the ring side, drained through a pfet mirror, with the ring_cm
side, drained straight into trim. During the supply ramp the mirror's gate couples up to vdd, and
the ring side's few nA need 0.2 to 0.3 ms to pull it down to its working point. Until then only
the ring_cm side acts, and it drags the integrator about 0.3 V below its working point, where the
followers inject nothing. The ring then grows at full gain, and the proportional path cannot
undo 0.3 V of integrator before the dither overshoots.

Fixes, each run at tt with sel0 held (the ratio to the final amplitude of the dither at u, period
by period):

- The integrator capacitor returns to start, an nfet gate voltage set a little below the
  followers' working point, instead of vss.
- A 0.3 pF capacitor that delayed the cascode bias, and so start, was removed.
- The rectifier tail went from 8 to 16 nA, which halves the mirror's delay, with the zero
  resistor halved to 24 MOhm to keep the loop gain. The integrator capacitor of 2.2 pF then puts
  the zero near 3 kHz.

A capacitor from the mirror's gate to vss, sized to start it near its working point, was tried at
0.3 to 1 pF and dropped: the larger values pushed trim the other way and held the ring off until
0.86 ms, and no value was right at every supply.

Not fixed. The ring still bursts to 4 to 6 times its final swing near 0.22 ms at tt and ff_hot,
while the mirror settles, collapses, and then overshoots by 1.8 to 1.9 times at tt and ss_cold
before it settles (first harmonic of out3p period by period). The ring is within 2% of its final
swing 0.76, 0.81 and 0.80 ms after the ramp, and the dither at u 0.86, 0.81 and 0.92 ms after
it, at tt, ss_cold and ff_hot, over the 0.75 ms that the loop must meet. These come from copies
of the oscillator bench's deck with sel0 and preset held to 1.8 ms, the final value taken from
1.3 to 1.8 ms.
