Plant slope below 0.9 at 250 mV from the optimum
================================================

With one branch that saturates and one that starts to conduct, both knees are hyperbolic on their
conducting side, so the slope at 250 mV above the optimum stayed near 0.63 while the lower side
reached 0.9.

Cause: a diode knee approaches slope 1 exponentially on its off side and only as nUT / dV on its on
side. Putting both on sides above the optimum made the plant lopsided.

Fix: the falling branch is clamped from below by a floor instead, so each side of the optimum has one
sharp and one slow knee. The DC slopes are now 0.72 to 0.80 on both sides at tt. This is below the
0.9 that the architecture assumed, so the dither at u was raised to about 74 mV to keep J1 = 50 mV within
reach (R1).
