One mismatch draw for a whole m group
=====================================

The first mismatch run of the oscillator at tt (20 samples, schematic) gave a dither at u from 43.9
to 88.9 mV with a sigma of 11 mV. In the worst sample the third stage ran at 57% of its tail current
while the other two were nominal.

Cause: ngspice hands m to the transistor inside the kit's subcircuit as its multiplier (one device,
one mismatch draw), and the kit's transistor subcircuits scale their mismatch by
1/sqrt(l w mult), where mult is a parameter of its own that defaults to 1. A tail of nine unit fingers written as m=9 therefore drew one finger's mismatch for
all nine. Each ring tail is nine pfet units less an lvt nfet copy, so the difference carried about
three times the spread that nine separate fingers would give.

Fix: every m group in the schematics also sets mult to the same count, so the kit scales the draw
as for m separate fingers. The drawn comparator is not affected, because its extracted netlist holds
each finger as its own device.
