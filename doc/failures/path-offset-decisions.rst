Path offset bench saw wrong comparator decisions
================================================

The first path offset run gave 2.27 mV at 3 sigma over 20 samples. In one sample the comparator
decided 0 with +16 to +20 mV at its input while its neighbours decided 1, so the first flip of each
ramp moved by up to 1 mV.

Cause: the comparator's hold latch flipped between decisions (see the note on the hold latch).

Fix: the comparator was changed. In the same sample the offset went from 1.5 mV to 0.53 mV. The bench
then read the first flip of each ramp, so it showed any such error directly. It now finds the trip
by successive approximation, and Path offset search (section A wrong decision) describes how such
an error shows there.
