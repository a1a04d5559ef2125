Comparator tracks coupled logic onto the storage nodes
======================================================

The first drawn comparator passed DRC and LVS, but on its extracted netlist it decided high at
every decision of comparator_decide at tt, at +1 mV and at -1 mV alike. The schematic decided
every one right.

Cause: each net ran on one met2 track of a bank, with the tracks 0.2 um apart over up to 150 um.
The extraction gave latch_p 14.5 fF to dec and 13.2 fF to gate_n out of 91 fF, and latch_n 17.4 fF
to out_p. A swing of dec moved the floating storage node by some 0.3 V.

Fix: every track lies between two vss shields, and the straps that join the two banks sit inside
each net's own span, so the tracks are short. After that the largest coupling onto a storage node
was 9.5 fF to its own preamp output, which the storage capacitor sees anyway, and 3.1 fF between
latch_p and latch_n. comparator_decide then gave no wrong decision at tt, ss_cold and ff_hot.
