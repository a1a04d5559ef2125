Comparator preamp settled on a false solution
=============================================

In a small-metric run at ss_cold the loop locked near the optimum for 1 ms and then stepped up at
every decision while the filter output went to -67 mV. The preamp outputs had jumped to -0.95 V, below
ground, and stayed there, so the latch saw no signal and the decision fell to its own offset.

Cause: the preamp loads were chains of four xhigh poly pieces, whose model is a voltage-dependent
expression. ngspice settled on a solution that no physical circuit can hold. The kit notes warn of
false operating points with this resistor.

Fix: the loads are single 325 Ohm/sq poly resistors of the same 15.5 MOhm, whose model is linear.
