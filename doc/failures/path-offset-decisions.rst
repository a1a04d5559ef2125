Path offset bench saw wrong comparator decisions
================================================

The first path offset run gave 2.27 mV at 3 sigma over 20 samples. In one sample the comparator
decided 0 with +16 to +20 mV at its input while its neighbours decided 1, so the first flip of each
ramp moved by up to 1 mV.

Cause: wrong decisions of the latch at large inputs, seen with ngspice's default step control.

Fix: see the comparator note. The bench reads the first flip of each ramp, so it shows such errors
directly.
