Sequencer
=========

The sequencer (rtl/sequencer.sv) turns the 40 kHz bench clock into the four half-clock slots of
each 50 us decision, holds preset after reset, registers the comparator's decision, chooses the
charge pump's step and decodes the static pins. Its outputs reach the analog blocks through one kit
buffer each (cells/drawtune.spice).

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
S2   0     0        0      0       Preamp amplifies the lowpass output; the step moves at its start
S3   0     0        1      0       Latch resolves; dec is registered on the edge that ends S3
==== ===== ======== ====== ======= =====================================================

Reset and preset
----------------

rst_n is asynchronous to clk. It clears the logic at once, and a two-register synchroniser
releases it on the second rising edge after rst_n rises. Every output has its reset value while
reset is asserted: az low, az_clamp low, strobe high (slot S3), up and down low, preset high, sel
for phase 0, step for 20 mV, nominal tune and dither_level for the default level. The logic leaves reset on the second rising edge and
rests in S3 until the third, which opens the first decision period. Preset then stays asserted
for 16 decision periods and falls on the 35th rising edge after rst_n rises. In the channel decks
rst_n rises at 30 us and preset falls at 0.8975 ms, 17.3 decision periods later. The decision
latched in the last S3 of preset makes no step, so the first step comes one decision period after
preset falls.

Strobe is high through reset, because the reset state is slot S3. Steps are gated by preset, so the
decisions that the latch takes then move nothing.

Adaptive step
-------------

The step works like a sign-only descent. It is at 20 mV when preset falls and stays there while
the decisions agree, so the channel slews towards the optimum at the largest step. Every reversal
of the registered decision drops the step one code, down to the code on the gain pins, which is
therefore the final and smallest step. After RUN_LENGTH equal decisions in a row the step rises one
code, up to 20 mV, so a moving optimum is followed at a larger step again. The run count starts
again at one on a reversal and at zero after a rise. At lock the decisions reverse every two or
three periods, the step stays at the gain code and the limit cycle is that of a fixed step.

RUN_LENGTH is a module parameter, 12 by default, chosen by the model's records (Records of the
adaptive step). It must be at least 3 D + 2 decisions, D being the loop delay (about 2.5 decisions at
tt and 3.25 at ff_hot), because after a drop the run back to the optimum lasts about 3 D decisions,
and a shorter run length raises the step again before the optimum is reached, so the step toggles.

The gear moves on the rising edge that opens S2, by the decision registered at the start of that
period's S0. The pulse of that decision ended one slot (12.5 us) earlier and the next pulse starts
two slots later, so step never changes during a pulse and the newly selected leg of the charge
pump has S2 and S3 (25 us) to settle before it is used. A reversal therefore makes its
own step with the old gear, and the new gear is used from the next decision on. A change of the
gain pins reaches step at the same edge.

============ ====== =========================================================================
Register     Bits   Content
============ ====== =========================================================================
gear         2      step code, 0 to 3 for 2.5 to 20 mV; 3 in reset and through preset
run          4      equal decisions since the last reversal or rise (bits for RUN_LENGTH)
last_up      1      direction of the previous decision
have_last    1      a decision has been made since preset fell, so the next can be a reversal
step         4      one-hot of gear, the output
============ ====== =========================================================================

Static decodes
--------------

========================== =========================================================
Pins                       Output
========================== =========================================================
phase_sel 0, 1, 2, 3       sel index 0, 2, 4, 0 (lag 0, 120, 240, 0 degrees)
phase_inv 1                sel index plus 3 (180 degrees more), index 4 becomes 1
gain 0, 1, 2, 3            lowest gear, step one-hot bit 0 to 3 (2.5, 5, 10, 20 mV)
lpf_tune 0, 1, 2, 3        tune one-hot bit 0 to 3 (bias scale 1.00, 1.08, 0.93, 1.12)
level 0, 1, 2, 3           dither_level one-hot bit 0 to 3 (level 0 the default)
========================== =========================================================

sel, tune and dither_level are registered on every rising edge, so a pin change reaches the blocks
on the next edge. dither_level switches the ratio of the oscillator's gain stage; the top cell
drives it onto nets level0 to level3.

Verification
------------

- ``sequencer_bench`` runs the self-checking testbench tests/sequencer_bench.sv in Icarus around
  the channel model, whose decisions come from its own loop. It prints the number of failed checks
  (slot table, one step per decision in the registered direction, preset length, every decode,
  every step at every edge against the step rule, reset in mid-run) and the number of unknown
  output bits in the reset test. After the closed loop and the 512 static codes it forces the
  comparator output for each gain code in turn: a run to 20 mV and a full run there, reversals
  down to the gain code and one at it, a run one decision short of a rise ended by a reversal, and
  a run that rises only if the reversal that began it is counted. It fails unless every drop, every
  rise, the floor at every gain code, the ceiling, the start at 20 mV when preset falls and a
  reset with the step under 20 mV were seen.
- ``sequencer_flow`` runs the stock OpenROAD flow for sky130hd (flow/run.py) with the slow
  (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries at once and a 5% derate on every
  delay, and prints the worst setup and hold slack after routing and the routing and antenna
  violations.
- The planted logic faults (tests/faults) must be caught by ``sequencer_bench``: a phase decode
  that does not wrap, and a run count carried over a reversal (run_count_carry.patch). On a
  patched copy ``sequencer_bench`` fails 368 checks, first in the sweep of static codes, where the
  gain pins change every clock period, and then in each of the four gear patterns.

Layout figures
--------------

The flow repairs hold at both corners to HOLD_SLACK_MARGIN = 0.35 ns (flow/config.mk), so that the
routed block keeps at least 0.3 ns of hold slack with the 5% derate at the fast corner. The
figures below come from ``signoff sim signoff/drawtune.toml sequencer_flow`` on the sequencer with
the adaptive step and the level decode (RUN_LENGTH 12). The previous column is the sequencer with
the fixed step, margin 0.35 ns, from the same command.

=================================== ================ =================
Figure                              Fixed step       Adaptive step
=================================== ================ =================
Setup slack, slow corner            1246.23 ns       1244.65 ns
Setup slack, fast corner            1248.80 ns       1248.27 ns
Hold slack, slow corner             1.107 ns         1.072 ns
Hold slack, fast corner             0.356 ns         0.346 ns
Routing and antenna violations      0                0
=================================== ================ =================

Hold repair puts delay cells on the input paths, whose minimum input delay is 0. The adaptive step
and the level decode add 12 registers (gear, run count, last decision and its flag, dither_level),
38 in all. The routed block holds 307 cells, 67 of them taps and 83 timing repair buffers, fill
excluded (the flow's final report).
