Comparator hold latch flipped between decisions
===============================================

With the path offset bench at tt, the comparator gave the wrong decision with +9 to +26 mV at its
input, read at the strobe. In the worst case the NOR set-reset hold latch changed state in S0, with
both of its set inputs low, inside one time step of about 0.7 us.

Cause: ngspice can land a full-strength static bistable on its other state after a large step. The
latch inputs were also taken from the storage nodes, so the StrongARM could settle on its balanced
point when the strobe edge was stepped over.

Fix: a continuous-time chain (a five-transistor second stage parked at balance during az, then a
common-source stage to a logic level) feeds the StrongARM rail-to-rail levels, and the decision is held
on 100 fF MIM nodes with a keeper limited to a few nA, written only in S3. A count bench of 160
decisions each at 2, 5, 20 and 100 mV made no wrong decision at tt, ss_cold and ff_hot.
