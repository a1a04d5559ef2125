Comparator latch stayed on its balanced point
=============================================

The first latch, a pfet-input StrongARM, left both outputs at about 0.73 V at every strobe. With a
fine time step it resolved after 0.3 to 2 us, often to the wrong side.

Cause: ngspice stepped over the strobe edge in one step and landed on the balanced DC solution of a
latch that regenerates in under a nanosecond, and the pfet inputs near the clamp level gave little
regeneration gain.

Fix: an nfet StrongARM with lvt inputs and the clamp near 0.54 V, which regenerates in 10 to 20 ns,
edges of 2 ns into the kit buffers so that they set breakpoints, and equal inverters between the latch
and its set-reset hold so the hold does not load the latch by its state.
