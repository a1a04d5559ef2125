Icarus d_cosim does not survive a second analysis
=================================================

The channel benches run a DC sweep of the plant, a pre-run through preset and a closed-loop run,
each after an ngspice reset. With the sequencer in d_cosim on Icarus (ivlng), the second analysis
reported that the co-simulator had no inputs and no outputs, and a DC sweep before the first
transient left the run waiting forever.

Cause: the Icarus library runs once a process. Verilator models can be evaluated again, but d_cosim
sends an output only when it changes and after a reset keeps the previous run's values while the
analog side starts from zero, so static outputs such as sel0 stayed low in the second run.

Fix: the channel benches load the same RTL compiled by Verilator through ngspice's vlnggen, and the
bench-only vector wrapper holds every output but preset low while rst_n is low, so each output
changes again after reset. The Icarus build of the RTL is still compiled by make as a check.
