Unchopped Gilbert loads gave a large offset
===========================================

With the loads after the quad left unchopped, as the architecture had them, the random differential
conductance of weak-inversion loads at the first filter node was as large as the termination. The
path gain spread from 0.1 to 2 times nominal and the offset sigma was 1.1 mV referred to J1.

Fix: the load drains are swapped with the reference as well, which chops both the offset current and
the stray conductance. Loads of 60 um2 keep the second-order gain term small.
