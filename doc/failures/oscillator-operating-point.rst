Oscillator runs that failed at their operating point
====================================================

This note concerns the gm-C ring that is kept on branches osc-gmc, loop, path and gmc2 and is not
yet in the product (doc/gm_c_oscillator.rst).

Two failures of the operating point before the supply ramp, where vdd is 0 V while the bench
reference already sinks 100 nA.

ring_cm at -3e15 V
------------------

One mismatch sample at tt stopped with "Timestep too small" at the first time point, with ring_cm
and the inner nodes of the six xhigh resistors at -2.8e15 V.

Cause: ring_cm reaches its DC only through the xhigh poly of the common-mode tap, and the kit's
xhigh body is a resistance that grows with the voltage across it, so Newton found a consistent
solution at an absurd voltage (the trap in the signoff notes).

Fix: a junction diode (sky130_fd_pr__diode_pw2nd_05v5, 1 um2) from vss to ring_cm. It leaks about
1 pA in operation, a 16 uV shift of ring_cm. Diodes on trim_zero and minus as well, and a second
one to vdd, held the run at ff_hot at femtosecond steps and were taken out again.

Long narrow nfet at ss_cold
---------------------------

The start diode drawn 0.42 x 20 um made every run at ss_cold fail at the operating point (gmin
and source stepping both failed), while tt and ff_hot were fine. Removing the device, or drawing
it 0.42 x 15 um or 1 x 8 um, let the operating point converge. It is now 0.5 x 4 um.
