# drawtune

drawtune is one channel of a dither extremum-seeking controller on SKY130 (sky130_fd_pr, 1.8 V
devices). It trims an actuator voltage u, for a deformable mirror or lens, to the maximum of a
photodiode metric. A 10 kHz sinusoidal dither rides on u, its return in the metric is demodulated by
a squared reference and low-pass filtered into a gradient estimate, and an auto-zeroed comparator
takes its sign every 50 us. Each decision steps a charge pump on the hold capacitor, and a
unity-gain buffer drives u. Every analog block runs in weak inversion from one 100 nA bench reference.

```
            +------------------------------------------------------------------+
 iref ----->| bias ==> every block                                             |
            | oscillator (3-stage Gm-R-C ring) --dither--> Cc ---+              |
            |   | six-way phase switch -> squarer              |              |
            |   v                                              v              |
 metric_p ->| Cac -> multiplier (Gilbert, chopped) -> lowpass (3rd-order      |
 metric_n ->| Cac ->                                  elliptic gm-C)          |
            |                                          -> comparator (AZ)     |
 clk ------>| sequencer (az, az_clamp, strobe, up, down, preset, decodes)      |
 rst_n ---->|                                                 | dec           |
 vpreset -->| 20 MOhm preset --> hold (Chold, charge pump) --> buffer ----------> u
            +------------------------------------------------------------------+
                                                  u -> plant (bench) -> metric
```

## Dither amplitude

The ring has no amplitude loop. Each of its three stages is a pfet pair on 48 MOhm poly loads, so it
swings its tail current times its load. About half of each tail is the VGS of an lvt diode across
70 MOhm of the same poly, which makes the swing follow the poly and the thresholds less than a
fixed tail would, and the ring's bias units are 2 x 8 um so that the three tails match. A pfet
follower copies the third stage's output onto Cc, which takes 0.94 of the 4.9 pF on the hold node.
The specification asks for an oscillator with amplitude control. This bias sets the amplitude open
loop and does not regulate it. The figures below (dither_amplitude, its mismatch row and the two
harmonic rows) give the dither at u as it comes out, and doc/crossings.rst gives it at the crossed
corners (make crossings on revision a957225; path_offset at ff, 70 C, 1.98 V run again after its
trace was written at 15 digits). At ff, 70 C with res and cap low the dither falls to 86 to 87 mV,
under the project's 88 mV, which is listed in signoff/pending; the plant divider for J1 = 50 mV
is 0.895 to 0.896 there, inside its 0.9.

## Results

Every figure below comes from the `signoff run` that `.ci/run` made on a clean clone of revision
705efbb (SIGNOFF OPEN, every failing item listed in signoff/pending). Every bench simulates the
comparator from its extracted layout (capacitance only) and every other block from its schematic;
signoff's table calls every figure "schematic" because the configuration is of kind models. Rows
held at every corner give the worst of tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, low R and C) and
ff_hot (1.98 V, 70 C, high R and C). The comparator's own configuration (signoff/comparator.toml)
passed DRC in both decks, LVS, its decision row at every corner and its planted layout fault
(SIGNOFF PASS).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical | at most 25 mV | 18.214 mV | tt | met on the schematic |
| lock | at most 25 mV | 18.214 mV | tt | met on the schematic |
| small_metric | at most 60 mV | 12.699 mV | tt | met on the schematic |
| small_metric_mismatch | at most 60 mV | 18.937 mV | tt sample 8 | met on the schematic |
| small_metric_3mv (stretch) | at most 60 mV | 19.115 mV | tt | met on the schematic (stretch) |
| model_agreement | at most 25 % | none |  | not measured |
| path_offset (comparator extracted) | at least -1.5, at most 1.5 mV | -0.77508 mV | tt, 3sigma of 20 samples | met on the schematic |
| comparator_offset_raw (reported) | no limit | 2.8749 mV | tt, sigma of 20 samples | measured on the schematic (stretch) |
| comparator_offset_residual (reported) | no limit | 1.0012 mV | tt, sigma of 20 samples | measured on the schematic (stretch) |
| dither_purity | at least 40 dB | 54.144 dB | ss_cold | met on the schematic |
| frequency | at least 6.5, at most 13.5 kHz | 7.1543 kHz | ff_hot | met on the schematic |
| oscillator_startup | at most 1 ms | 0.44998 ms | ff_hot | met on the schematic |
| buffer_stability | at least 60 deg | 69.294 deg | ss_cold | met on the schematic |
| power | at most 4 uW | 1.9225 uW | tt | met on the schematic |
| sequencer_bench | at most 0 | none |  | not measured |
| sequencer_reset | at most 0 | none |  | not measured |
| sequencer_setup_slack | at least 0 ns | none |  | not measured |
| sequencer_hold_slack | at least 0 ns | none |  | not measured |
| sequencer_route | at most 0 | none |  | not measured |
| reference_phase (project) | at most 20 deg | 12.409 deg | ff_hot | met on the schematic |
| dither_amplitude (project) | at least 88 mV | 101.67 mV | ss_cold | met on the schematic |
| lock_divider (project) | at most 0.9 | 0.85142 | ff_hot | met on the schematic |
| dither_second_harmonic (project) | at most 5 % | 1.6422 % | ss_cold | met on the schematic |
| dither_third_harmonic (project) | no limit | 7.1391 % | tt | measured on the schematic (stretch) |
| oscillator_startup_mismatch (project) | at most 1 ms | 0.47128 ms | tt sample 12 | met on the schematic |
| frequency_mismatch (project) | at least 6.5, at most 13.5 kHz | 9.1885 kHz | tt sample 7 | met on the schematic |
| dither_amplitude_mismatch (project) | at least 88 mV | 91.444 mV | tt sample 13 | met on the schematic |
| reference_phase_mismatch (project) | at most 20 deg | 15.903 deg | tt sample 2 | met on the schematic |
| power_up_excursion (project) | at most 300 mV | 146.75 mV | ss_cold | met on the schematic |
| lowpass_tune_purity (project) | at least 40 dB | 45.694 dB | ff_hot | met on the schematic |
| multiplier_offset (project) | no limit | -0.4034 mV | tt, 3sigma of 20 samples | measured on the schematic (stretch) |
| buffer_stability_supply_temp (project) | at least 60 deg | 69.294 deg | ss_cold temp=0 vdd=1.62 | met on the schematic |

- small_metric_3mv is a stretch row and gates nothing. It met here on both start sides (19.1 mV
  lower, 8.3 mV upper). On revision c52a194 its upper side had settled at 1.108 V, 207 mV above the
  optimum, after a closed loop whose start J1 had been set by two pre-runs; that case was not
  investigated further, and the row is a single run at tt, so it is no proof that it cannot recur.
- Three sides started their closed loop three times before its own J1 was within 3% (channel_lock
  at ff_hot, lower; channel_small at ff_hot, upper; channel_stretch at tt, lower); every other side
  started on target the first time.
- Each channel bench also prints u_opt_mv, u_start_mv, j1_start_mv and the divider of every side.
- The planted fault in the channel configuration (the buffer's Miller capacitor drawn 3 um wide
  instead of 30 um) is caught by buffer_stability. The layout fault (two fingers of the preamp pair
  wired to the wrong drain) is caught by LVS in the comparator's configuration.

The closed loop at tt, as `make sim` plots it from the channel_lock run (an earlier, first-cut
revision):

![u against time at tt](doc/lock_tt.png)

## Run time

A whole `.ci/run` on a clean clone took, by /usr/bin/time on 8 cores with no other work on the
machine:

| Revision | CPU (user + system) | Wall |
|---|---|---|
| a957225 | 142 min (8,523 s + 67 s) | 20.5 min |
| 705efbb | 105 min (6,221 s + 57 s) | 15.3 min |
| 5fd6ce4 | 127 min (7,549 s + 64 s) | 18.6 min |
| bcef615 | 165 min (9,833 s + 77 s) | 23.9 min |

Every run stayed under the 180 CPU minutes that CI allows for a two-core machine, the last with
only 8% to spare. Commits after bcef615 change only this page.

The four revisions simulate the same circuits and decks, apart from the digits that a957225 wrote
its traces with, and gave the same figures but one; the difference in time is the host's: scratch
runs of one 1.2 ms closed-loop deck took from 73 to 93 s of CPU on this machine. On two cores the largest
figure comes to about 83 minutes of wall time (not run on two cores), inside CI's 120 minutes. The
longest single deck, channel_lock at ss_cold with both start sides, ran for 443 s (a957225).

Where the time goes, from the run times of the a957225 run (wall time of each run, eight at once;
the sum is close to the CPU time, because each ngspice run holds one thread):

| Bench | Runs | Minutes | Longest run |
|---|---|---|---|
| channel_small_mm | 20 | 53 | 175 s |
| path_offset | 20 | 21 | 75 s |
| channel_lock | 3 | 20 | 443 s (two sides) |
| channel_small | 3 | 17 | 389 s (two sides) |
| comparator_offset | 20 | 9 | 31 s |
| oscillator_mm | 20 | 7 | 25 s |
| channel_stretch | 1 | 5 | 322 s (two sides) |
| power | 1 | 3 | 206 s |
| the other benches | 44 | 2 | 36 s |

The review of the first cut measured 406 to 425 s of CPU for one side of a channel bench, and 257
CPU minutes for the whole run; revision c52a194, with the comparator extracted, took 240. The
changes that cut it, in order:

- The pre-run that sets the plant's divider holds the logic in reset, so the analog blocks see no
  clock edges. A 0.85 ms pre-run takes about a tenth of the closed loop.
- The closed loops use device bypass, which cut the model evaluation time by about a third with
  the same time points, and set xtrtol back to 7, which cut the time points by a third.
- path_offset uses device bypass and a ramp span of 1.75 mV instead of 2.5 mV at the same rate.
- Device count. ngspice evaluates every transistor instance at every iteration, and an m group is
  one instance. The charge pump's binary legs were written as 30 unit instances and are now eight m
  groups; the comparator's three reference mirrors were drawn as 30 fingers, each an extracted
  device, and are now three 8 um fingers each (110 extracted devices down to 89).
- KLU in the channel, path offset, oscillator and comparator offset decks: 19% less CPU time on a
  1.2 ms closed loop at tt and 20% on a path offset sample, with the same time points and
  iterations.
- One pre-run in reset per start side instead of two, and a closed loop that checks its own J1 when
  preset falls and starts again on a miss, at a cost of 0.87 ms instead of a whole 5 ms closed
  loop (see Simulation notes). In the run of a957225, 3 of 34 sides needed a third start and the
  rest started on target the first time.

Measured on a 1.2 ms closed loop at tt and not adopted: looser vntol, abstol or reltol, a larger
chgtol, gear integration and a clock source without analog breakpoints each changed its CPU time
by a few percent at most or raised it (where time points fell, iterations rose). The closed loop
takes about six Newton iterations a time point, even with the logic held in reset.

## Using it

| Command | What it does |
|---|---|
| `make all` | Builds the gm/ID tables, the sequencer models and the comparator's GDS (build/gds/comparator.gds) |
| `make layout_plot` | Draws doc/comparator_layout.png from the comparator's GDS |
| `make sim` | Builds the sequencer models, runs the closed-loop lock at tt (bench channel_lock) and plots u against time into doc/lock_tt.png |
| `make offset-breakdown` | Runs the path offset bench with mismatch in the multiplier, the lowpass or the comparator alone, 10 samples each at tt (tools/offset_breakdown.toml, outside CI); doc/path_offset_breakdown.rst records the figures |
| `make crossings` | Runs each block's shortest bench once at six crossed corners of process, supply, temperature and poly and MIM spread (tools/crossings.toml, outside CI) and writes doc/crossings.rst. It fails when a run crashes or leaves a figure out |
| `make test` | Builds everything, runs the pytest tests, runs `signoff run` on every configuration in signoff/ and prints signoff/pending. It fails on SIGNOFF FAIL or SIGNOFF ERROR |

The project needs `signoff`, the sign-off tool installed on this machine kind, besides ngspice,
Icarus Verilog, Verilator, Yosys, the sky130A kit under `$PDK_ROOT`, and Python 3 with numpy,
matplotlib and pytest (.ci/run installs the Python packages). The last line of `signoff run` is the
verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block, and the top cell drawtune.spice that joins them with the kit buffers of the logic outputs |
| benches/ | Plain ngspice benches, the plant, the shared closed-loop deck channel.inc and its window measurements (measure.py) |
| rtl/ | The sequencer in SystemVerilog, its d_cosim vector wrapper and the Yosys script for the gate netlist |
| layout/ | The gdstk script that draws the comparator with its switches and capacitors |
| tools/ | gm/ID tables from kit sweeps, the gate-netlist to SPICE converter and the lock and layout plots |
| tests/ | pytest tests, their input cases and the planted faults |
| doc/ | The review table, the notes on design failures and the plots |
| signoff/ | The configuration, the copy of the locked limits and the pending list |

## Simulation notes

- The closed-loop benches run the sequencer RTL in ngspice's d_cosim through Verilator (built by
  make with ngspice's vlnggen), not through Icarus. Icarus's library cannot start a second analysis in
  one ngspice process, and every channel bench needs a DC sweep, a pre-run and the closed loop per
  start side. The RTL is also compiled by Icarus as a check. See doc/failures/cosim-restart.rst. d_cosim
  keeps the outputs of the previous run across a reset, so the bench-only wrapper takes a blank input
  that the benches hold high for the first microsecond of every run (doc/failures/cosim-preset-held.rst).
- The plant's soft clamps are diode-connected kit transistors, not kit junction diodes, whose
  models failed to converge at nA levels on megohm nodes (doc/failures/plant-junction-diodes.rst).
  Its clamp and floor come through replicas of the same diodes, so its knees and its optimum (near
  0.9 V) stay put over the corners, and its DC slope 250 mV from the optimum is about 0.71
  (doc/failures/plant-knees.rst). With the divider's tap driving the multiplier's coupling
  capacitors, the channel_lock pre-runs of the .ci/run of c52a194 found J1 of 66 to 74 mV at full
  divider, about two thirds of the dither at u.
- Each channel bench sets the plant's output divider from one pre-run per start side, with the
  logic held in reset and preset asserted, at the bench's own guess (near the typical answer), and
  starts the closed loop at the proportional correction. The divider is not linear because its tap
  resistance drives the multiplier's coupling capacitors, and the closed loop's own J1 differs from
  the pre-run's by up to about 4% because its logic runs through the preset interval. So every
  closed loop halts at 0.87 ms, just after preset falls (0.8475 ms), and reads its own J1 over the
  last reference period before the fall. Within 3% of the target it resumes to 5.01 ms; otherwise
  it starts again at the divider from its own J1 (proportional, then the secant of its last two
  starts, replaced by the proportional step where its slope lies outside half to four times J1
  over the divider), at most four times. A side that never starts on target fails the run, so a
  row never passes on one side alone (doc/failures/closed-loop-start-j1.rst). The closed loop
  prints u_start_mv and j1_start_mv from its own preset interval. channel_lock also prints the
  divider of each side, which the project row lock_divider holds at 0.9 or less. The pre-run-only
  deck j1_reach (crossed corners) keeps two pre-runs and the secant. The window measurements live
  in benches/measure.py, which the benches call and the tests cover.
- The closed-loop and power benches use reltol 3e-3, abstol 10 pA and 1 TOhm shunts. The closed loops
  add device bypass and put the truncation tolerance back to 7 (set xtrtol), which XSPICE lowers to 1
  once a circuit holds a code model. Over 1.6 ms of a closed loop at tt, the dither frequency and
  amplitude at u moved by under 0.5% with these settings, and a time step cap above 2 us moved the
  mean of u by 16 mV, so the cap stays at 2 us. The channel, power, path offset, oscillator and
  comparator offset benches solve the matrix with KLU: on a 1.2 ms closed loop at tt it cut the CPU
  time by 19% with the same time points and iterations, and on a path offset sample by 20%. Block
  benches keep the default tolerances.
- Every group of fingers written with m also sets the kit's mult parameter to the same count, so its
  mismatch is that of m separate fingers (doc/failures/mismatch-of-m-groups.rst).
- The power bench runs the Yosys netlist of the sequencer in sky130_fd_sc_hd cells at transistor
  level (build/rtl/sequencer_gates.spice, written by tools/gates_to_spice.py).
- Noise is not simulated. ngspice devices are silent in transient, so no figure here includes noise.
