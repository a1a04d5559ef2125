False reference edges at ff_hot
===============================

At ff_hot the squared reference showed extra edges 1 to 3 us apart while the squarer's inputs did not
move.

Cause: trapezoidal integration rang on femtofarad nodes of the squarer. With gear integration the
edges are clean.

Fix: the oscillator and closed-loop benches use gear integration. The squarer's keeper is fed from a
20 nA mirror instead of straight from vdd, which also removed a large crossover current.
