Plant knees moved apart at the slow corner
==========================================

At ss_cold the lower start side of channel_lock could not be set to J1 = 50 mV. The plant gave 48.5 mV
with its divider at 1, against 52.4 mV at tt, because its slope 250 mV below the optimum fell from
0.75 to 0.65 (DC 0.71).

Cause: the rising branch's knee sat at the clamp plus an nfet threshold and the falling branch's at
the floor minus a pfet threshold, both from fixed references. At ss and 0 C both thresholds rise, so
the knees moved apart by their sum and the falling branch still conducted 250 mV below the optimum.

Fix: the clamp and the floor now come through replicas of the branch diodes at 1000 times their
size and current, so both knees stay where a branch diode carries 9 nA at every corner and the
optimum stays near 0.9 V. The DC slope 250 mV below the optimum is 0.71 at tt, ss and ff alike. The
divider was lowered from 80 to 40 MOhm a side, because its tap resistance of up to 20 MOhm into the
multiplier's coupling capacitors cost up to 16% of J1 at ff_hot. Cc now takes 0.94 of the 4.9 pF on
the hold node, which raises the dither at u to about 100 mV at the same step size and preset time
constant. The project row lock_divider holds the divider at 0.9 or less on both sides at every
corner.
