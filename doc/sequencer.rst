Sequencer
=========

The sequencer (rtl/sequencer.sv) turns the 40 kHz bench clock into the four half-clock slots of
each 50 us decision, holds preset after reset, registers the comparator's decision and decodes the
static pins. Its outputs reach the analog blocks through one kit buffer each (cells/drawtune.spice).

Slots
-----

A register toggled on the rising edge and a second one that follows it on the falling edge count
the slots in Gray code, so every output changes on a clock edge and slot order alone keeps the
switch phases apart.

==== ===== ======== ====== ======= =====================================================
Slot az    az_clamp strobe up/down What happens
==== ===== ======== ====== ======= =====================================================
S0   1     1        0      pulse   Preamp offset stored, one step by the registered decision
S1   1     0        0      0       Clamp released, stored offset held
S2   0     0        0      0       Preamp amplifies the lowpass output
S3   0     0        1      0       Latch resolves; dec is registered on the edge that ends S3
==== ===== ======== ====== ======= =====================================================

Reset and preset
----------------

rst_n is asynchronous to clk. It clears the logic at once, and a two-register synchroniser
releases it on the second rising edge after rst_n rises. Every output has its reset value while
reset is asserted: az low, az_clamp low, strobe high (slot S3), up and down low, preset high, sel
for phase 0, step for 5 mV and nominal tune. The logic leaves reset on the second rising edge and
rests in S3 until the third, which opens the first decision period. Preset then stays asserted
for 16 decision periods and falls on the 35th rising edge after rst_n rises. In the channel decks
rst_n rises at 30 us and preset falls at 0.8975 ms, 17.3 decision periods later. The decision
latched in the last S3 of preset makes no step, so the first step comes one decision period after
preset falls.

Strobe is high through reset, because the reset state is slot S3. Steps are gated by preset, so the
decisions that the latch takes then move nothing.

Static decodes
--------------

========================== =========================================================
Pins                       Output
========================== =========================================================
phase_sel 0, 1, 2, 3       sel index 0, 2, 4, 0 (lag 0, 120, 240, 0 degrees)
phase_inv 1                sel index plus 3 (180 degrees more), index 4 becomes 1
gain 0, 1, 2, 3            step one-hot bit 0 to 3 (2.5, 5, 10, 20 mV a decision)
lpf_tune 0, 1, 2, 3        tune one-hot bit 0 to 3 (bias scale 1.00, 1.08, 0.93, 1.12)
========================== =========================================================

The decodes are registered on every rising edge, so a pin change reaches the blocks on the next
edge.

Verification
------------

- ``sequencer_bench`` runs the self-checking testbench tests/sequencer_bench.sv in Icarus around
  the channel model, whose decisions come from its own loop. It prints the number of failed checks
  (slot table, one step per decision in the registered direction, preset length, every decode,
  reset in mid-run) and the number of unknown output bits in the reset test.
- ``sequencer_flow`` runs the stock OpenROAD flow for sky130hd (flow/run.py) with the slow
  (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries at once and a 5% derate on every
  delay, and prints the worst setup and hold slack after routing and the routing and antenna
  violations.
- The planted logic fault (tests/faults) must be caught by ``sequencer_bench``.

Layout figures
--------------

The flow repairs hold at both corners to HOLD_SLACK_MARGIN = 0.35 ns (flow/config.mk), so that the
routed block keeps at least 0.3 ns of hold slack with the 5% derate at the fast corner. Routing
moved the fast corner's hold slack by under 10 ps from that margin. The figures below come from
``make flow`` and ``signoff sim signoff/drawtune.toml sequencer_flow``, which gave the same
figures, before and after the margin was raised from 0.1 ns. The datasheet's figures come from the
sign-off run of revision a5d29cb, with the margin at 0.1 ns.

=================================== ================ =================
Figure                              Margin 0.1 ns    Margin 0.35 ns
=================================== ================ =================
Setup slack, slow corner            1247.88 ns       1246.23 ns
Setup slack, fast corner            1249.35 ns       1248.80 ns
Hold slack, slow corner             0.249 ns         1.107 ns
Hold slack, fast corner             0.096 ns         0.356 ns
Routing and antenna violations      0                0
Timing repair buffers               30               65
Cells, taps included                169              204
=================================== ================ =================

Hold repair puts delay cells on the input paths, whose minimum input delay is 0. The worst setup
path runs from phase_sel[1] to the register of sel[0] through two of them, and the higher margin
took 1.65 ns more of its 1250 ns port budget.
