Sequencer counted extra clock edges in d_cosim
==============================================

The preset interval came out at 13 decision periods instead of 16 in the first channel run.

Cause: the analog-to-digital bridge had separate low and high thresholds and gave an unknown level
while the clock ramped between them. A 0 to X to 1 transition is two rising edges for the RTL.

Fix: both thresholds of the bridge are at vdd/2.
