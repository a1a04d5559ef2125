Dither grew by 29% when preset was released
===========================================

With preset asserted the dither at u was about 72 mV, and after release about 92 mV.

Cause: the ring outputs sit on 40 MOhm loads, and through Cc the preset path looks like about
54 MOhm at the driving output, so it loaded the ring while asserted. The architecture took the ring output as
a stiff source.

Fix: a pfet follower with its body tied to its source drives Cc from the stage 3 output. Its output
impedance is about 0.7 MOhm, so the dither at u now moves by 4 to 5% between the two states at every
corner, most of it from the 20 MOhm path itself. The dummy loads went away with the follower, since
the ring outputs now see only the follower gate and their own timing capacitors.
