Long poly divider loaded the 10 kHz metric
==========================================

The first plant divider used 80 MOhm of 325 Ohm/sq poly per side. Its parasitic capacitance (about
3 pF) sat on the 4 MOhm plant nodes, so the rising node passed only 0.66 of the dither and J1 at full
scale was 38 mV.

Cause: the capacitance of a poly resistor grows with its area, which for a given value is six times
smaller in the 2 kOhm/sq xhigh poly.

Fix: xhigh poly for every plant resistor, and 20 um wide clamp devices instead of 100 um.
