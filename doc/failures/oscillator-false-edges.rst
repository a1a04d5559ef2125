False reference edges at ff_hot
===============================

At ff_hot the squared reference showed extra edges 1 to 3 us apart while the squarer's inputs did not
move.

Cause: trapezoidal integration rang on femtofarad nodes of the squarer. With gear integration the
edges are clean.

Fix: the squarer's keeper is fed from a 20 nA mirror instead of straight from vdd, which also
removed a large crossover current. The oscillator and oscillator_mm benches, which share one deck,
use gear integration, and so do the closed-loop decks (channel_lock, channel_small,
channel_small_mm, channel_stretch, the pre-run deck j1_reach and the model bench's closed loop),
which share benches/channel.inc. The other block decks keep ngspice's default trapezoidal
integration.

Check
-----

The closed loops rely on the keeper and their integration method, so their measurements look for
the fault. The start and
closed-loop measurements fail when the reference v(xdut.ref) rises through vdd/2 more than once
within a dither period, from 0.5 ms after time zero to the end of the trace. The datasheet gives an
oscillator start-up of at most 0.47 ms after the supply ramp, over the corners and the 20 mismatch
samples.

- The dither period is the median spacing of the rising edges.
- It must agree within 10% with the period of the dither at u while preset is asserted, so a
  reference that chatters in every period fails as well.
- A spacing under three quarters of the period is a false edge, and the error gives its time.

channel_lock at tt (``signoff sim signoff/drawtune.toml channel_lock --corner tt``, comparator
extracted, every other block from its schematic, trapezoidal integration as the deck then ran)
passed the check on both start sides. Its rising edges from 0.5 ms on came 105.0 to 107.2 us
apart, with a median of 106.0 us, and the measurement without the check gives the same err_mv
from the same traces. Every channel bench at every corner runs the check in CI since.
