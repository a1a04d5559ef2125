Multiplier preset loaded the metric pins
========================================

While preset was asserted, each coupling follower of the multiplier carried 20 nA more. That clamped
the far plates of the 2 pF coupling capacitors to a low impedance, and the plant node that drives
them lost about 20% of its 10 kHz swing. J1 was measured low during preset and rose after release.

Cause: any low impedance behind Cac is an AC ground for the metric at the dither frequency.

Fix: the boost is removed. The coupling time constant of about 110 us settles the coupled nodes
seven times over within the 0.8 ms preset. A boost cut to 3 nA a side still left a 9 MOhm load behind
Cac and J1 at full scale at 42 mV.
