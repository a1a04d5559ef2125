Buffer compensation node jumped to a megavolt
=============================================

In 2 of the first 20 mismatch samples of the oscillator at tt, u left the supply range in mid-run
(to 2.69 V and to -0.81 V) and stayed there while hold kept oscillating.

Cause: a false solution in the buffer's Rz, then 100 um of xhigh poly. The kit models that strip's
resistance with a voltage coefficient that turns negative above about 900 V across it. The node
between Rz and Cc has no DC path of its own, so after one Newton step overshot it settled near
1e6 V and the negative resistance held it there. The runs were repeatable only with the sign-off
start-up file.

Fix: Rz is 740 um of high poly (325 Ohm/sq), whose model is linear, for the same 737 kOhm at tt. The
buffer's phase margin at tt went from 75.6 to 75.4 degrees, and the next 20 samples all finished.
