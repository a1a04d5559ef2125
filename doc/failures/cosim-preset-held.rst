Preset never reached the hold node after a pre-run in reset
===========================================================

The first closed loop after the pre-runs were moved into reset failed its measurement with "preset
never falls", and u started near 1.09 V on the lower side.

Cause: d_cosim sends an output only when it changes and keeps the last run's outputs across an
ngspice reset, while the analog side starts from zero. A pre-run held in reset ends with preset high,
so the next run never sent preset again and the analog line stayed low. The first pre-run after
the DC sweep had the same fault in the earlier benches, which the secant over two runs hid.

Fix: the bench-only vector wrapper takes a blank input that forces every output low, and the
channel benches hold it high for the first microsecond of every run, so every output that is high
afterwards changes again. The pre-run measurement fails when preset is not asserted over its window.
