Drawn comparator decided late at ff_hot
=======================================

After the storage capacitors were moved next to the second stage, the extracted comparator gave
six wrong decisions out of twelve in comparator_decide at ff_hot, every +1 mV decision low. tt
and ss_cold were right, and so was the schematic at ff_hot.

Cause: at the start of S2 the storage nodes take a kick of about -1 mV for 1 us, so gain_out first
dips below its balanced point and the level stage, which trips exactly there, drives level high.
With 10 nA in the second stage and 5 nA in the level stage, the drawn capacitance on gain_out
(about 24 fF) and level (about 41 fF) left level above the inverter's threshold at the strobe.
The schematic shows the same dip and recovers with 1 us to spare.

Fix:
- The second stage tail carries 20 nA, so gain_out moves twice as fast for the same input.
- The level stage pulls down with 15 nA against the 10 nA that its pfet carries at the balance of
  the second stage, so level rests low there and a short dip of gain_out no longer carries it
  across the inverter. The shift of the trip point is divided by the gains of the preamp and the
  second stage, and it is part of the residual that comparator_offset measures.
- The pfet mirror and the level stage pfet are drawn above the second stage pair, and the level
  stage nfets beside it, so gain_out and level run on short tracks.

Together these add about 20 nA to the comparator's supply current while level is high, and 10 nA
otherwise. The supply current was not simulated again.

comparator_decide then gave no wrong decision at any corner on the extracted netlist. The dip is
still there, and the margin at ff_hot is small: 0.5 us before the strobe of the first +1 mV
decision level was at 1.20 V (0.31 V at tt), and that decision still came out right.
