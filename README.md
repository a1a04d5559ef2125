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

## Results

Every figure below comes from the schematic (no block was drawn yet) in the `signoff run` that
`.ci/run` made on an earlier revision, on a clean clone. The comparator has since been drawn, and
every bench of the channel configuration now simulates its extraction. It has a configuration of
its own (signoff/comparator.toml) whose row holds its decisions at plus and minus 1 mV after
auto-zero at every corner, and the note Comparator residual offset gives its figures. The tables
have not been run again since. Rows held at every corner give the worst of tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C, low R and C) and ff_hot (1.98 V, 70 C, high R and C). Rows
not met, and parts not built yet, are listed with their reasons in signoff/pending.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_typical (lock at tt, both sides) | at most 25 mV | 14.3 mV (8.7 mV other side) | tt | met |
| lock (every corner, both sides) | at most 25 mV | 14.3 mV at tt, 5.4 mV at ff_hot, 13.7 mV on the upper side at ss_cold | all | not met: the lower side at ss_cold cannot be set to J1 = 50 mV (48.5 mV at full scale), so ss_cold gives no figure |
| small_metric (10 mV, both sides) | at most 60 mV | 15.0 mV | ss_cold | met |
| small_metric_mismatch (20 samples, lower side) | at most 60 mV | 18.0 mV | tt, sample 5 | met |
| small_metric_3mv (stretch) | at most 60 mV | 3.7 mV | tt | met |
| path_offset (20 samples, mean and 3 sigma) | within 1.5 mV | -1.29 mV | tt | met, comparator not yet extracted |
| comparator_offset_raw (reported) | none | 2.61 mV sigma | tt | reported |
| comparator_offset_residual (reported) | none | 1.20 mV sigma | tt | reported |
| dither_purity | at least 40 dB | 55.7 dB | ss_cold | met |
| frequency | 6.5 to 13.5 kHz | 7.10 to 12.33 kHz | ff_hot, ss_cold | met |
| oscillator_startup | at most 1 ms | 0.151 ms | ff_hot | met |
| buffer_stability | at least 60 deg | 70.2 deg | ss_cold | met |
| power (u near 0.9 V) | at most 4 uW | 1.46 uW | tt | met |
| model_agreement, sequencer_bench, sequencer_reset, sequencer slack and route | see the limits | none | | not built |
| reference_phase (project row, six settings, preset asserted and released) | at most 20 deg | 13.5 deg | ss_cold | met |
| dither_amplitude (project row, at u with preset asserted) | at least 57 mV | 73.9 mV | ss_cold | met |
| lowpass_tune_purity (project row, every tune code) | at least 40 dB | 48.4 dB | ff_hot | met |
| multiplier_offset (project row, 20 samples, reported) | none | -0.81 mV (mean and 3 sigma) | tt | reported |

Each channel bench also prints u_opt_mv, u_start_mv and j1_start_mv for every start side. The
planted fault (the buffer's Miller capacitor drawn 3 um wide instead of 30 um) is caught by
buffer_stability.

The closed loop at tt, as `make sim` plots it from the channel_lock run (schematic):

![u against time at tt](doc/lock_tt.png)

## Run time

One 5 ms closed-loop run at tt (the closed loop of channel_lock from the lower start side, one
ngspice process on one core, schematic, measured with /usr/bin/time before the comparator's
preamp loads became 325 Ohm/sq poly, while four other runs shared the machine) took 158 s of CPU time, with 21,051 time points and 116,533
Newton iterations. That is well over the 60 s that the architecture budgets, and over 90 s. The
points cluster at the clock and sequencer edges (about 40 for each of the 10 edges of a decision).
Looser solver tolerances (reltol 3e-3, abstol 10 pA) saved a third, fewer xhigh poly instances
saved about a third of the rest, a larger time step cap saved nothing and gear integration cost
40% more.

A whole `.ci/run` on a clean clone took 20 minutes of wall time on 8 cores and 137 minutes of CPU time, so it
is estimated at about 70 minutes on 2 cores, inside CI's 120 minutes but far from the 30-minute aim. The
20 mismatch samples of channel_small_mm, at two pre-runs and one closed loop each, are the largest
share.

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
  one ngspice process, and every channel bench needs a DC sweep, two pre-runs and the closed loop per
  start side. The RTL is also compiled by Icarus as a check. See doc/failures/cosim-restart.rst. d_cosim
  keeps the outputs of the previous run across a reset, so the bench-only wrapper takes a blank input
  that the benches hold high for the first microsecond of every run (doc/failures/cosim-preset-held.rst).
- The plant's soft clamps are diode-connected kit transistors, not kit junction diodes, whose
  models failed to converge at nA levels on megohm nodes (doc/failures/plant-junction-diodes.rst).
  Its clamp and floor come through replicas of the same diodes, so its knees and its optimum (near
  0.9 V) stay put over the corners, and its DC slope 250 mV from the optimum is about 0.71
  (doc/failures/plant-knees.rst). With the divider's tap driving the multiplier's coupling
  capacitors, J1 at full divider is about 0.63 to 0.68 of the dither at u.
- Each channel bench sets the plant's output divider from two pre-runs with the logic held in
  reset and preset asserted, at the bench's own guess and at the proportional correction, and runs
  the closed loop at the secant of the two. A secant whose slope lies outside half to four times J1
  over the divider is replaced by the proportional step, because J1 over one period carries a few
  percent of noise. The divider is not linear because
  its tap resistance drives the multiplier's coupling capacitors. J1 is read over the last dither
  period before 0.8475 ms, where preset falls in the closed loop. The closed loop then prints
  u_start_mv and j1_start_mv from its own preset interval, and gives no err_mv unless J1 is within 3%
  of its target. channel_lock also prints the divider of each side, which the project row
  lock_divider holds at 0.9 or less. The window measurements live in benches/measure.py, which the
  benches call and the tests cover.
- The closed-loop and power benches use reltol 3e-3, abstol 10 pA and 1 TOhm shunts. The closed loops
  add device bypass and put the truncation tolerance back to 7 (set xtrtol), which XSPICE lowers to 1
  once a circuit holds a code model. Over 1.6 ms of a closed loop at tt, the dither frequency and
  amplitude at u moved by under 0.5% with these settings, and a time step cap above 2 us moved the
  mean of u by 16 mV, so the cap stays at 2 us. The power bench runs on KLU. Block benches keep the
  default tolerances.
- Every group of fingers written with m also sets the kit's mult parameter to the same count, so its
  mismatch is that of m separate fingers (doc/failures/mismatch-of-m-groups.rst).
- The power bench runs the Yosys netlist of the sequencer in sky130_fd_sc_hd cells at transistor
  level (build/rtl/sequencer_gates.spice, written by tools/gates_to_spice.py).
- Noise is not simulated. ngspice devices are silent in transient, so no figure here includes noise.
