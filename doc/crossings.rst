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
     - 7.322
     - 7.322
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 7.322
     - 7.322
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - oscillator_startup
     - at most 1 ms
     - 0.4444
     - 0.4444
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_amplitude
     - at least 88 mV
     - 115.2
     - 115.2
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - reference_phase
     - at most 20 deg
     - 10.71
     - 9.309, 10.19, 9.908, 10.71, 9.541, 10.42, 0.9462, 2.153, 1.337, 1.292, 1.698, 1.737
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_second_harmonic
     - at most 5 %
     - 1.336
     - 1.336
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - power_up_excursion
     - at most 300 mV
     - 165.2
     - 165.1
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - j1_reach
     - at least 55.6 mV
     - 81.14
     - 81.14, 90.54
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_rc_high -j 1 --out build/crossings/j1_reach/ss_cold_rc_high``
   * - j1_reach_divider
     - at most 0.9
     - 0.6129
     - 0.6129, 0.5643
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_rc_high -j 1 --out build/crossings/j1_reach/ss_cold_rc_high``
   * - dither_purity
     - at least 40 dB
     - 65.11
     - 65.12
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ss_cold_rc_high -j 1 --out build/crossings/dither_purity/ss_cold_rc_high``
   * - lowpass_tune_purity
     - at least 40 dB
     - 56.82
     - 65.12, 63.45, 56.82, 57
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ss_cold_rc_high -j 1 --out build/crossings/lowpass_tune/ss_cold_rc_high``
   * - multiplier_offset_nominal
     - none, reported
     - 4.789e-08
     - 4.789e-08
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
     - -0.03125
     - -0.03125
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
     - 1.734
     - 1.734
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
     - 9.441
     - 9.441
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.441
     - 9.441
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - oscillator_startup
     - at most 1 ms
     - 0.4766
     - 0.4766
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_amplitude
     - at least 88 mV
     - 109.8
     - 109.8
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - reference_phase
     - at most 20 deg
     - 12.75
     - 7.606, 10.73, 10.79, 10.9, 11.22, 12.75, 0.0675, 2.103, 1.937, 3.333, 1.341, 2.231
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_second_harmonic
     - at most 5 %
     - 1.546
     - 1.546
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - power_up_excursion
     - at most 300 mV
     - 172.3
     - 172.3
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - j1_reach
     - at least 55.6 mV
     - 74.99
     - 74.99, 79.97
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_vdd_high -j 1 --out build/crossings/j1_reach/ss_cold_vdd_high``
   * - j1_reach_divider
     - at most 0.9
     - 0.6759
     - 0.6759, 0.6394
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_vdd_high -j 1 --out build/crossings/j1_reach/ss_cold_vdd_high``
   * - dither_purity
     - at least 40 dB
     - 64.41
     - 64.4
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ss_cold_vdd_high -j 1 --out build/crossings/dither_purity/ss_cold_vdd_high``
   * - lowpass_tune_purity
     - at least 40 dB
     - 57.72
     - 64.4, 68.52, 57.72, 60.27
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ss_cold_vdd_high -j 1 --out build/crossings/lowpass_tune/ss_cold_vdd_high``
   * - multiplier_offset_nominal
     - none, reported
     - -4.462e-08
     - -4.462e-08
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
     - -0.09375
     - -0.09375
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
     - 2.201
     - 2.201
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
     - 11.87
     - 11.87
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 11.87
     - 11.87
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - oscillator_startup
     - at most 1 ms
     - 0.3028
     - 0.3028
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_amplitude
     - at least 88 mV
     - 85.89
     - 85.89
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - reference_phase
     - at most 20 deg
     - 12.56
     - 11.73, 12.56, 7.949, 8.701, 9.815, 8.341, 2.955, 1.432, 0.6386, 2.571, 2.155, 2.49
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_second_harmonic
     - at most 5 %
     - 1.661
     - 1.661
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - power_up_excursion
     - at most 300 mV
     - 114.8
     - 114.8
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - j1_reach
     - at least 55.6 mV
     - 56.83
     - 56.83, 59.63
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_vdd_low -j 1 --out build/crossings/j1_reach/ff_hot_vdd_low``
   * - j1_reach_divider
     - at most 0.9
     - 0.8961
     - 0.8961, 0.878
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_vdd_low -j 1 --out build/crossings/j1_reach/ff_hot_vdd_low``
   * - dither_purity
     - at least 40 dB
     - 40.86
     - 40.86
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ff_hot_vdd_low -j 1 --out build/crossings/dither_purity/ff_hot_vdd_low``
   * - lowpass_tune_purity
     - at least 40 dB
     - 39.5
     - 40.86, 42.82, 39.5, 44.19
     - missed
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ff_hot_vdd_low -j 1 --out build/crossings/lowpass_tune/ff_hot_vdd_low``
   * - multiplier_offset_nominal
     - none, reported
     - 3.099e-08
     - 3.099e-08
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
     - -0
     - -0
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
     - 2.062
     - 2.062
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
     - 11.96
     - 11.96
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 11.96
     - 11.96
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - oscillator_startup
     - at most 1 ms
     - 0.3866
     - 0.3866
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_amplitude
     - at least 88 mV
     - 86.92
     - 86.92
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - reference_phase
     - at most 20 deg
     - 14.6
     - 7.426, 11.38, 7.877, 7.585, 14.6, 8.909, 0.2527, 4.664, 2.771, 0.274, 4.562, 1.455
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_second_harmonic
     - at most 5 %
     - 1.653
     - 1.653
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - power_up_excursion
     - at most 300 mV
     - 128
     - 128
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - j1_reach
     - at least 55.6 mV
     - 57.9
     - 57.9, 58.69
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_rc_low -j 1 --out build/crossings/j1_reach/ff_hot_rc_low``
   * - j1_reach_divider
     - at most 0.9
     - 0.8948
     - 0.8948, 0.8757
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_rc_low -j 1 --out build/crossings/j1_reach/ff_hot_rc_low``
   * - dither_purity
     - at least 40 dB
     - 50.21
     - 50.21
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ff_hot_rc_low -j 1 --out build/crossings/dither_purity/ff_hot_rc_low``
   * - lowpass_tune_purity
     - at least 40 dB
     - 48.74
     - 50.21, 52.57, 48.74, 54.43
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ff_hot_rc_low -j 1 --out build/crossings/lowpass_tune/ff_hot_rc_low``
   * - multiplier_offset_nominal
     - none, reported
     - -4.682e-08
     - -4.682e-08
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
     - -0.125
     - -0.125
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
     - 2.844
     - 2.844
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
     - 9.369
     - 9.369
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.369
     - 9.369
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - oscillator_startup
     - at most 1 ms
     - 0.4803
     - 0.4803
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_amplitude
     - at least 88 mV
     - 105.7
     - 105.7
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - reference_phase
     - at most 20 deg
     - 11.53
     - 11.21, 8.836, 6.127, 10.37, 9.938, 11.53, 3.85, 1.118, 0.6212, 1.621, 0.9044, 2.443
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_second_harmonic
     - at most 5 %
     - 1.506
     - 1.506
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - power_up_excursion
     - at most 300 mV
     - 155.6
     - 155.6
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - j1_reach
     - at least 55.6 mV
     - 70.53
     - 70.53, 75.96
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_cold -j 1 --out build/crossings/j1_reach/tt_cold``
   * - j1_reach_divider
     - at most 0.9
     - 0.6972
     - 0.6972, 0.6397
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_cold -j 1 --out build/crossings/j1_reach/tt_cold``
   * - dither_purity
     - at least 40 dB
     - 61.1
     - 61.1
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner tt_cold -j 1 --out build/crossings/dither_purity/tt_cold``
   * - lowpass_tune_purity
     - at least 40 dB
     - 56.3
     - 61.1, 78.54, 56.3, 64.62
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner tt_cold -j 1 --out build/crossings/lowpass_tune/tt_cold``
   * - multiplier_offset_nominal
     - none, reported
     - -9.846e-10
     - -9.845e-10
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
     - 0
     - 0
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
     - 1.935
     - 1.935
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
     - 9.134
     - 9.134
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.134
     - 9.134
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - oscillator_startup
     - at most 1 ms
     - 0.3657
     - 0.3657
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_amplitude
     - at least 88 mV
     - 97.89
     - 97.89
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - reference_phase
     - at most 20 deg
     - 12.19
     - 8.281, 12.19, 9.505, 11.38, 9.47, 8.697, 1.505, 1.908, 2.622, 2.249, 1.007, 0.5339
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_second_harmonic
     - at most 5 %
     - 1.596
     - 1.596
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - power_up_excursion
     - at most 300 mV
     - 97.55
     - 97.55
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - j1_reach
     - at least 55.6 mV
     - 63.85
     - 63.85, 67.04
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_hot -j 1 --out build/crossings/j1_reach/tt_hot``
   * - j1_reach_divider
     - at most 0.9
     - 0.8407
     - 0.8407, 0.7848
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_hot -j 1 --out build/crossings/j1_reach/tt_hot``
   * - dither_purity
     - at least 40 dB
     - 53.86
     - 53.86
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner tt_hot -j 1 --out build/crossings/dither_purity/tt_hot``
   * - lowpass_tune_purity
     - at least 40 dB
     - 51.18
     - 53.86, 59.52, 51.18, 66.33
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner tt_hot -j 1 --out build/crossings/lowpass_tune/tt_hot``
   * - multiplier_offset_nominal
     - none, reported
     - -2.374e-08
     - -2.374e-08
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
     - -0.09375
     - -0.09375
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
     - 1.952
     - 1.951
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
     - 21 s
     - 28 s
     - 26 s
     - 35 s
     - 28 s
     - 27 s
   * - j1_reach
     - 64 s
     - 76 s
     - 56 s
     - 101 s
     - 105 s
     - 75 s
   * - dither_purity
     - 7 s
     - 8 s
     - 9 s
     - 8 s
     - 7 s
     - 9 s
   * - lowpass_tune
     - 10 s
     - 12 s
     - 10 s
     - 11 s
     - 9 s
     - 9 s
   * - multiplier_offset
     - 7 s
     - 7 s
     - 7 s
     - 6 s
     - 7 s
     - 6 s
   * - comparator_offset
     - 19 s
     - 20 s
     - 18 s
     - 20 s
     - 21 s
     - 25 s
   * - path_offset
     - 74 s
     - 66 s
     - 60 s
     - 45 s
     - 52 s
     - 61 s
   * - buffer_stability
     - 5 s
     - 5 s
     - 5 s
     - 5 s
     - 6 s
     - 4 s
   * - power
     - 163 s
     - 240 s
     - 126 s
     - 182 s
     - 227 s
     - 153 s
   * - all benches
     - 369 s
     - 463 s
     - 318 s
     - 413 s
     - 463 s
     - 368 s
