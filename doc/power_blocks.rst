Power by block
==============

``make power-blocks`` runs benches/power_blocks.sp, the power deck with each block on its own
0 V supply branch, at tt (1.8 V, 27 C) with u near 0.9 V and preset released. Currents are averaged
from 1.0 to 1.4 ms. The blocks are schematics, the comparator is extracted, and the sequencer is its
Yosys netlist of kit cells at transistor level. The run was made on the circuits of revision a5d29cb.

=================================  ==========  ========  ==============
Block                              Current nA  Power uW  Budget nA
=================================  ==========  ========  ==============
oscillator, phase switch, squarer  314.8       0.567     180
multiplier and its coupling bias   118.6       0.213     60
lowpass                            21.1        0.038     150
comparator                         132.4       0.238     100
charge pump                        22.0        0.040     30
buffer, with the plant's load      426.1       0.767     400
kit buffers on the logic outputs   6.3         0.011     (in sequencer)
sequencer                          23.8        0.043     60
bias mirrors                       0.0         0.000     100
Total                              1065        1.917     1080
=================================  ==========  ========  ==============

Each block's current is what flows into its own vdd pin, its reference branch included. The bias
cell only mirrors the bench reference into sinks, so its own vdd branch carries almost nothing and
the bench reference is excluded, as the power row excludes it. The budget column is the plan's.
The lowpass runs 2.1 nA tails and draws far less than planned, while the oscillator and the
multiplier draw more. The total, 1.917 uW, agrees with the power row within 1%.

With the adaptive step and the level decode the same command gave 1100 nA and 1.980 uW. The
charge pump drew 40.1 nA, because the step is at 20 mV when preset falls and its 8 nA leg and
feed stay on until the first reversals bring it down, and the sequencer drew 39.3 nA with its 12
more registers. The other blocks moved by under 3 nA.
