Closed-loop runs stopped on a too small time step
=================================================

With the continuous-time comparator chain in place, the 5 ms closed-loop runs stopped at 1.6 to
2.9 ms with "timestep too small", once at the body node of the nfet that parks the level line and
otherwise with no node recorded. It happened at tt and ss_cold, with gear or trapezoidal integration.

Cause: several nodes of the comparator's second stage, latch and keeper carried no capacitance
beyond the device junctions, a few tenths of a fF, next to 100 fF hold nodes and nA currents.

Fix: estimated wire loads of 1 to 5 fF on every internal node of the comparator, as every other
block carries, and 1 TOhm shunts on every node in the closed-loop benches. The ss_cold run that
stopped at 2.15 ms then ran to 5 ms and locked within 4.8 mV.
