Crossed corners
===============

The locked corners pair the slow process with the cold end and low supply, and the fast
process with the hot end and high supply. The crossings below break those pairs, so each
block's shortest bench is run once at each of them on the schematic. The configuration
tools/crossings.toml includes the project's own and adds the crossings as corners, and
``make crossings`` runs every bench below and writes this page.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, temperature, supply, res and cap
   * - ss_cold_rc_high
     - ss, 0 C, 1.62 V, res and cap high
   * - ss_cold_vdd_high
     - ss, 0 C, 1.98 V, res and cap typical
   * - ff_hot_vdd_low
     - ff, 70 C, 1.62 V, res and cap low
   * - ff_hot_rc_low
     - ff, 70 C, 1.98 V, res and cap low
   * - tt_cold
     - tt, 0 C, 1.8 V
   * - tt_hot
     - tt, 70 C, 1.8 V

Every figure is from the schematic, except that the comparator is simulated from its
extracted layout, as in the channel configuration. The mismatch benches (multiplier_offset,
comparator_offset and path_offset) ran once without mismatch, with their 20-sample rows
left out, so they show that the gradient path works at each crossing and give its
systematic offset only. The power row is held by the specification at tt alone, and is
judged here against the same bar for comparison. The rows j1_reach, j1_reach_divider,
frequency_margin and those ending in _nominal are printed only. j1_reach_divider is the
divider that the channel's own pre-runs find for J1 = 50 mV from each start point, which
the project row lock_divider holds at 0.9 or less at the locked corners.

The closed-loop channel benches (channel_lock, channel_small, channel_small_mm and
channel_stretch) were not run at the crossings, so their rows are listed as not run.
Each of them runs a 5 ms closed loop for every start side, two to three CPU minutes each.

ss_cold_rc_high (ss, 0 C, 1.62 V, res and cap high)
---------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - Worst
     - Values
     - Result
     - Command
   * - frequency
     - 6.5 to 13.5 kHz
     - 7.374
     - 7.374
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 7.374
     - 7.374
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - oscillator_startup
     - at most 1 ms
     - 0.4391
     - 0.4391
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_amplitude
     - at least 88 mV
     - 122
     - 122
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - reference_phase
     - at most 20 deg
     - 11.6
     - 11, 11.59, 8.545, 10.52, 9.406, 10.66, 1.817, 2.296, 0.4473, 0.3643, 1.006, 0.6363
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_second_harmonic
     - at most 5 %
     - 1.31
     - 1.31
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - power_up_excursion
     - at most 300 mV
     - 181.6
     - 181.6
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - j1_reach
     - at least 55.6 mV
     - 84.55
     - 84.55, 91.65
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_rc_high -j 1 --out build/crossings/j1_reach/ss_cold_rc_high``
   * - j1_reach_divider
     - at most 0.9
     - 0.5888
     - 0.5888, 0.5518
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_rc_high -j 1 --out build/crossings/j1_reach/ss_cold_rc_high``
   * - dither_purity
     - at least 40 dB
     - 61.59
     - 61.59
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ss_cold_rc_high -j 1 --out build/crossings/dither_purity/ss_cold_rc_high``
   * - lowpass_tune_purity
     - at least 40 dB
     - 50.87
     - 61.59, 53.63, 75.57, 50.87
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ss_cold_rc_high -j 1 --out build/crossings/lowpass_tune/ss_cold_rc_high``
   * - multiplier_offset_nominal
     - none, reported
     - 5.306e-08
     - 5.306e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ss_cold_rc_high -j 1 --out build/crossings/multiplier_offset/ss_cold_rc_high --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - 0.05043
     - 0.05043
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_rc_high -j 1 --out build/crossings/comparator_offset/ss_cold_rc_high --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.05036
     - 0.05036
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_rc_high -j 1 --out build/crossings/comparator_offset/ss_cold_rc_high --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.0625
     - -0.0625
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner ss_cold_rc_high -j 1 --out build/crossings/path_offset/ss_cold_rc_high --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 79.82
     - 79.82, 83.43, 86.84
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner ss_cold_rc_high -j 1 --out build/crossings/buffer_stability/ss_cold_rc_high``
   * - power
     - at most 4 uW
     - 1.659
     - 1.659
     - met
     - ``signoff sim tools/crossings.toml power --corner ss_cold_rc_high -j 1 --out build/crossings/power/ss_cold_rc_high``
   * - function_typical
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - lock
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_mismatch
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_3mv
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none

ss_cold_vdd_high (ss, 0 C, 1.98 V, res and cap typical)
-------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - Worst
     - Values
     - Result
     - Command
   * - frequency
     - 6.5 to 13.5 kHz
     - 9.527
     - 9.527
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.527
     - 9.527
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - oscillator_startup
     - at most 1 ms
     - 0.4723
     - 0.4723
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_amplitude
     - at least 88 mV
     - 116.5
     - 116.5
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - reference_phase
     - at most 20 deg
     - 12.4
     - 7.796, 10.99, 7.138, 7.189, 9.884, 12.4, 1.722, 1.139, 2.108, 0.6277, 1.524, 1.363
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_second_harmonic
     - at most 5 %
     - 1.521
     - 1.521
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - power_up_excursion
     - at most 300 mV
     - 174.4
     - 174.4
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - j1_reach
     - at least 55.6 mV
     - 77.94
     - 77.94, 82.92
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_vdd_high -j 1 --out build/crossings/j1_reach/ss_cold_vdd_high``
   * - j1_reach_divider
     - at most 0.9
     - 0.6414
     - 0.6414, 0.5855
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_vdd_high -j 1 --out build/crossings/j1_reach/ss_cold_vdd_high``
   * - dither_purity
     - at least 40 dB
     - 66.22
     - 66.22
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ss_cold_vdd_high -j 1 --out build/crossings/dither_purity/ss_cold_vdd_high``
   * - lowpass_tune_purity
     - at least 40 dB
     - 53.55
     - 66.22, 56.61, 71.25, 53.55
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ss_cold_vdd_high -j 1 --out build/crossings/lowpass_tune/ss_cold_vdd_high``
   * - multiplier_offset_nominal
     - none, reported
     - -3.928e-08
     - -3.928e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/multiplier_offset/ss_cold_vdd_high --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - 0.08146
     - 0.08147
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/comparator_offset/ss_cold_vdd_high --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.08148
     - 0.08148
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/comparator_offset/ss_cold_vdd_high --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.0625
     - -0.0625
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/path_offset/ss_cold_vdd_high --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 75.07
     - 75.07, 78.31, 81.36
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner ss_cold_vdd_high -j 1 --out build/crossings/buffer_stability/ss_cold_vdd_high``
   * - power
     - at most 4 uW
     - 2.202
     - 2.202
     - met
     - ``signoff sim tools/crossings.toml power --corner ss_cold_vdd_high -j 1 --out build/crossings/power/ss_cold_vdd_high``
   * - function_typical
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - lock
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_mismatch
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_3mv
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none

ff_hot_vdd_low (ff, 70 C, 1.62 V, res and cap low)
--------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - Worst
     - Values
     - Result
     - Command
   * - frequency
     - 6.5 to 13.5 kHz
     - 11.98
     - 11.98
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 11.98
     - 11.98
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - oscillator_startup
     - at most 1 ms
     - 0.2997
     - 0.2997
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_amplitude
     - at least 88 mV
     - 90.66
     - 90.66
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - reference_phase
     - at most 20 deg
     - 12.57
     - 7.685, 5.998, 10.3, 10.31, 12.57, 10.97, 0.5907, 1.433, 2.191, 1.472, 2.204, 3.866
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_second_harmonic
     - at most 5 %
     - 1.627
     - 1.627
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - power_up_excursion
     - at most 300 mV
     - 124.1
     - 124.1
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - j1_reach
     - at least 55.6 mV
     - 60.28
     - 60.28, 61.84
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_vdd_low -j 1 --out build/crossings/j1_reach/ff_hot_vdd_low``
   * - j1_reach_divider
     - at most 0.9
     - 0.8627
     - 0.8627, 0.8365
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_vdd_low -j 1 --out build/crossings/j1_reach/ff_hot_vdd_low``
   * - dither_purity
     - at least 40 dB
     - 45.01
     - 45.01
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ff_hot_vdd_low -j 1 --out build/crossings/dither_purity/ff_hot_vdd_low``
   * - lowpass_tune_purity
     - at least 40 dB
     - 42.96
     - 45.01, 48.34, 42.96, 51.07
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ff_hot_vdd_low -j 1 --out build/crossings/lowpass_tune/ff_hot_vdd_low``
   * - multiplier_offset_nominal
     - none, reported
     - 4.711e-08
     - 4.711e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/multiplier_offset/ff_hot_vdd_low --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - 0.3103
     - 0.3103
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/comparator_offset/ff_hot_vdd_low --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.3103
     - 0.3103
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/comparator_offset/ff_hot_vdd_low --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.0625
     - -0.0625
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/path_offset/ff_hot_vdd_low --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 70.89
     - 70.89, 73.63, 76.29
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner ff_hot_vdd_low -j 1 --out build/crossings/buffer_stability/ff_hot_vdd_low``
   * - power
     - at most 4 uW
     - 1.84
     - 1.84
     - met
     - ``signoff sim tools/crossings.toml power --corner ff_hot_vdd_low -j 1 --out build/crossings/power/ff_hot_vdd_low``
   * - function_typical
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - lock
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_mismatch
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_3mv
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none

ff_hot_rc_low (ff, 70 C, 1.98 V, res and cap low)
-------------------------------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - Worst
     - Values
     - Result
     - Command
   * - frequency
     - 6.5 to 13.5 kHz
     - 12.07
     - 12.07
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 12.07
     - 12.07
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - oscillator_startup
     - at most 1 ms
     - 0.3832
     - 0.3832
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_amplitude
     - at least 88 mV
     - 91.76
     - 91.76
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - reference_phase
     - at most 20 deg
     - 13.79
     - 8.365, 8.857, 5.6, 8.088, 13.79, 10.43, 2.222, 1.763, 2.3, 4.356, 0.6033, 0.4409
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_second_harmonic
     - at most 5 %
     - 1.657
     - 1.657
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - power_up_excursion
     - at most 300 mV
     - 137.9
     - 137.9
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - j1_reach
     - at least 55.6 mV
     - 60.61
     - 60.61, 62.47
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_rc_low -j 1 --out build/crossings/j1_reach/ff_hot_rc_low``
   * - j1_reach_divider
     - at most 0.9
     - 0.8503
     - 0.8503, 0.8284
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_rc_low -j 1 --out build/crossings/j1_reach/ff_hot_rc_low``
   * - dither_purity
     - at least 40 dB
     - 55.26
     - 55.26
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ff_hot_rc_low -j 1 --out build/crossings/dither_purity/ff_hot_rc_low``
   * - lowpass_tune_purity
     - at least 40 dB
     - 52.74
     - 55.26, 60.2, 52.74, 65.39
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ff_hot_rc_low -j 1 --out build/crossings/lowpass_tune/ff_hot_rc_low``
   * - multiplier_offset_nominal
     - none, reported
     - -4.537e-08
     - -4.537e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ff_hot_rc_low -j 1 --out build/crossings/multiplier_offset/ff_hot_rc_low --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - 0.2732
     - 0.2732
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_rc_low -j 1 --out build/crossings/comparator_offset/ff_hot_rc_low --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.2732
     - 0.2732
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_rc_low -j 1 --out build/crossings/comparator_offset/ff_hot_rc_low --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.1562
     - -0.1562
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner ff_hot_rc_low -j 1 --out build/crossings/path_offset/ff_hot_rc_low --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 71.08
     - 71.08, 73.69, 76.17
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner ff_hot_rc_low -j 1 --out build/crossings/buffer_stability/ff_hot_rc_low``
   * - power
     - at most 4 uW
     - 2.828
     - 2.827
     - met
     - ``signoff sim tools/crossings.toml power --corner ff_hot_rc_low -j 1 --out build/crossings/power/ff_hot_rc_low``
   * - function_typical
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - lock
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_mismatch
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_3mv
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none

tt_cold (tt, 0 C, 1.8 V)
------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - Worst
     - Values
     - Result
     - Command
   * - frequency
     - 6.5 to 13.5 kHz
     - 9.455
     - 9.455
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.455
     - 9.455
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - oscillator_startup
     - at most 1 ms
     - 0.4759
     - 0.4759
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_amplitude
     - at least 88 mV
     - 112
     - 112
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - reference_phase
     - at most 20 deg
     - 12.85
     - 8.64, 12.3, 7.827, 6.316, 9.569, 12.85, 0.1845, 1.472, 0.3986, 2.006, 0.7091, 0.6732
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_second_harmonic
     - at most 5 %
     - 1.487
     - 1.487
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - power_up_excursion
     - at most 300 mV
     - 170.9
     - 170.9
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - j1_reach
     - at least 55.6 mV
     - 75.52
     - 75.52, 80.04
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_cold -j 1 --out build/crossings/j1_reach/tt_cold``
   * - j1_reach_divider
     - at most 0.9
     - 0.7151
     - 0.7151, 0.6158
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_cold -j 1 --out build/crossings/j1_reach/tt_cold``
   * - dither_purity
     - at least 40 dB
     - 73.16
     - 73.16
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner tt_cold -j 1 --out build/crossings/dither_purity/tt_cold``
   * - lowpass_tune_purity
     - at least 40 dB
     - 55.35
     - 73.16, 58.96, 65.97, 55.35
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner tt_cold -j 1 --out build/crossings/lowpass_tune/tt_cold``
   * - multiplier_offset_nominal
     - none, reported
     - 1.443e-09
     - 1.443e-09
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner tt_cold -j 1 --out build/crossings/multiplier_offset/tt_cold --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - 0.1964
     - 0.1964
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_cold -j 1 --out build/crossings/comparator_offset/tt_cold --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.1964
     - 0.1964
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_cold -j 1 --out build/crossings/comparator_offset/tt_cold --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0
     - -0
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner tt_cold -j 1 --out build/crossings/path_offset/tt_cold --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 75.28
     - 75.28, 78.69, 81.93
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner tt_cold -j 1 --out build/crossings/buffer_stability/tt_cold``
   * - power
     - at most 4 uW
     - 1.94
     - 1.94
     - met
     - ``signoff sim tools/crossings.toml power --corner tt_cold -j 1 --out build/crossings/power/tt_cold``
   * - function_typical
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - lock
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_mismatch
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_3mv
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none

tt_hot (tt, 70 C, 1.8 V)
------------------------

.. list-table::
   :header-rows: 1

   * - Row
     - Bar
     - Worst
     - Values
     - Result
     - Command
   * - frequency
     - 6.5 to 13.5 kHz
     - 9.213
     - 9.213
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.213
     - 9.213
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - oscillator_startup
     - at most 1 ms
     - 0.3624
     - 0.3624
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_amplitude
     - at least 88 mV
     - 103.1
     - 103.1
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - reference_phase
     - at most 20 deg
     - 13.62
     - 9.934, 11.34, 8.072, 7.322, 12.11, 13.62, 1.593, 1.556, 0.7203, 1.625, 0.8974, 0.7887
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_second_harmonic
     - at most 5 %
     - 1.566
     - 1.566
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - power_up_excursion
     - at most 300 mV
     - 103
     - 102.9
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - j1_reach
     - at least 55.6 mV
     - 67.02
     - 67.02, 70.01
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_hot -j 1 --out build/crossings/j1_reach/tt_hot``
   * - j1_reach_divider
     - at most 0.9
     - 0.7994
     - 0.7994, 0.7605
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_hot -j 1 --out build/crossings/j1_reach/tt_hot``
   * - dither_purity
     - at least 40 dB
     - 63.48
     - 63.48
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner tt_hot -j 1 --out build/crossings/dither_purity/tt_hot``
   * - lowpass_tune_purity
     - at least 40 dB
     - 56.94
     - 63.48, 66.98, 56.94, 59.55
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner tt_hot -j 1 --out build/crossings/lowpass_tune/tt_hot``
   * - multiplier_offset_nominal
     - none, reported
     - -2.477e-08
     - -2.477e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner tt_hot -j 1 --out build/crossings/multiplier_offset/tt_hot --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - 0.2772
     - 0.2772
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_hot -j 1 --out build/crossings/comparator_offset/tt_hot --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.2772
     - 0.2772
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_hot -j 1 --out build/crossings/comparator_offset/tt_hot --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.125
     - -0.125
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner tt_hot -j 1 --out build/crossings/path_offset/tt_hot --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 75.63
     - 75.63, 78.54, 81.26
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner tt_hot -j 1 --out build/crossings/buffer_stability/tt_hot``
   * - power
     - at most 4 uW
     - 1.933
     - 1.933
     - met
     - ``signoff sim tools/crossings.toml power --corner tt_hot -j 1 --out build/crossings/power/tt_hot``
   * - function_typical
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - lock
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_mismatch
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none
   * - small_metric_3mv
     - see the limits
     - none
     - none
     - not run (closed loop, too long)
     - none

CPU time
--------

User plus system time of each run, from /usr/bin/time, one ngspice thread a run
and two runs at once on the shared machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold_rc_high
     - ss_cold_vdd_high
     - ff_hot_vdd_low
     - ff_hot_rc_low
     - tt_cold
     - tt_hot
   * - oscillator
     - 28 s
     - 32 s
     - 37 s
     - 37 s
     - 34 s
     - 34 s
   * - j1_reach
     - 99 s
     - 117 s
     - 66 s
     - 104 s
     - 93 s
     - 74 s
   * - dither_purity
     - 9 s
     - 8 s
     - 8 s
     - 8 s
     - 7 s
     - 7 s
   * - lowpass_tune
     - 8 s
     - 9 s
     - 7 s
     - 9 s
     - 8 s
     - 8 s
   * - multiplier_offset
     - 7 s
     - 7 s
     - 6 s
     - 8 s
     - 7 s
     - 6 s
   * - comparator_offset
     - 23 s
     - 22 s
     - 24 s
     - 23 s
     - 25 s
     - 24 s
   * - path_offset
     - 71 s
     - 75 s
     - 69 s
     - 72 s
     - 65 s
     - 63 s
   * - buffer_stability
     - 5 s
     - 5 s
     - 5 s
     - 4 s
     - 4 s
     - 5 s
   * - power
     - 222 s
     - 269 s
     - 173 s
     - 215 s
     - 311 s
     - 189 s
   * - all benches
     - 472 s
     - 543 s
     - 396 s
     - 480 s
     - 554 s
     - 410 s
