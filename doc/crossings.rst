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
     - 7.323
     - 7.323
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 7.323
     - 7.323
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
     - 12.06
     - 10.04, 12.06, 8.248, 8.47, 9.22, 10.69, 2.317, 0.9218, 1.196, 3.273, 2.455, 0.0418
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_second_harmonic
     - at most 5 %
     - 1.344
     - 1.344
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
     - 81.27
     - 81.27, 91.33
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_rc_high -j 1 --out build/crossings/j1_reach/ss_cold_rc_high``
   * - j1_reach_divider
     - at most 0.9
     - 0.6167
     - 0.6167, 0.5492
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
     - 0.05259
     - 0.05259
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_rc_high -j 1 --out build/crossings/comparator_offset/ss_cold_rc_high --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.05252
     - 0.05252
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
     - 1.7
     - 1.7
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
     - 9.44
     - 9.44
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.44
     - 9.44
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - oscillator_startup
     - at most 1 ms
     - 0.4767
     - 0.4767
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
     - 12.78
     - 6.325, 9.243, 9.614, 10.31, 12.45, 12.78, 0.436, 0.6207, 2.879, 2.648, 0.7042, 2.579
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_second_harmonic
     - at most 5 %
     - 1.538
     - 1.538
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
     - 75.2
     - 75.2, 79.62
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_vdd_high -j 1 --out build/crossings/j1_reach/ss_cold_vdd_high``
   * - j1_reach_divider
     - at most 0.9
     - 0.6914
     - 0.6914, 0.6334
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
     - 0.07685
     - 0.07685
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/comparator_offset/ss_cold_vdd_high --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.07686
     - 0.07686
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/comparator_offset/ss_cold_vdd_high --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.1562
     - -0.1562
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
     - 2.144
     - 2.144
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
     - 13.55
     - 10.37, 8.779, 11.68, 12.68, 13.55, 11.42, 0.5059, 0.8316, 3.272, 1.601, 0.4951, 1.788
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_second_harmonic
     - at most 5 %
     - 1.697
     - 1.697
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - power_up_excursion
     - at most 300 mV
     - 114.6
     - 114.6
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - j1_reach
     - at least 55.6 mV
     - 56.91
     - 56.91, 58.37
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_vdd_low -j 1 --out build/crossings/j1_reach/ff_hot_vdd_low``
   * - j1_reach_divider
     - at most 0.9
     - 0.9029
     - 0.9029, 0.8842
     - missed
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
     - 0.3093
     - 0.3093
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/comparator_offset/ff_hot_vdd_low --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.3093
     - 0.3093
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/comparator_offset/ff_hot_vdd_low --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.09375
     - -0.09375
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
     - 1.94
     - 1.94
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
     - 86.89
     - 86.89
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - reference_phase
     - at most 20 deg
     - 14.01
     - 6.949, 12.58, 10.93, 10.84, 14.01, 8.5, 1.682, 2.466, 5.65, 4.596, 2.021, 3.228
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
     - 57.02
     - 57.02, 58.78
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_rc_low -j 1 --out build/crossings/j1_reach/ff_hot_rc_low``
   * - j1_reach_divider
     - at most 0.9
     - 0.8982
     - 0.8982, 0.8772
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
     - 0.2763
     - 0.2763
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_rc_low -j 1 --out build/crossings/comparator_offset/ff_hot_rc_low --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.2763
     - 0.2763
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_rc_low -j 1 --out build/crossings/comparator_offset/ff_hot_rc_low --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.0625
     - -0.0625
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
     - 2.831
     - 2.831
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
     - 9.37
     - 9.37
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.37
     - 9.37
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
     - 105.6
     - 105.6
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - reference_phase
     - at most 20 deg
     - 12.58
     - 11.35, 9.032, 8.923, 6.234, 12.58, 11.41, 1.397, 0.054, 2.685, 1.27, 0.98, 3.097
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_second_harmonic
     - at most 5 %
     - 1.515
     - 1.515
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - power_up_excursion
     - at most 300 mV
     - 155.5
     - 155.5
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - j1_reach
     - at least 55.6 mV
     - 70.59
     - 70.59, 76.6
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_cold -j 1 --out build/crossings/j1_reach/tt_cold``
   * - j1_reach_divider
     - at most 0.9
     - 0.701
     - 0.701, 0.6573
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
     - 1.936
     - 1.936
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
     - 9.137
     - 9.137
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.137
     - 9.137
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
     - 97.87
     - 97.87
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - reference_phase
     - at most 20 deg
     - 11.48
     - 8.071, 8.647, 10.09, 8.794, 11.48, 8.864, 2.093, 0.923, 0.5368, 1.215, 0.7045, 0.22
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_second_harmonic
     - at most 5 %
     - 1.594
     - 1.594
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - power_up_excursion
     - at most 300 mV
     - 97.5
     - 97.5
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - j1_reach
     - at least 55.6 mV
     - 63.92
     - 63.92, 66.92
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_hot -j 1 --out build/crossings/j1_reach/tt_hot``
   * - j1_reach_divider
     - at most 0.9
     - 0.8359
     - 0.8359, 0.7852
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
     - 0.2749
     - 0.2749
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_hot -j 1 --out build/crossings/comparator_offset/tt_hot --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 0.2749
     - 0.2749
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
     - 1.936
     - 1.936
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
     - 38 s
     - 49 s
     - 56 s
     - 55 s
     - 47 s
     - 38 s
   * - j1_reach
     - 133 s
     - 138 s
     - 101 s
     - 159 s
     - 157 s
     - 119 s
   * - dither_purity
     - 8 s
     - 10 s
     - 10 s
     - 9 s
     - 8 s
     - 8 s
   * - lowpass_tune
     - 10 s
     - 14 s
     - 10 s
     - 11 s
     - 12 s
     - 10 s
   * - multiplier_offset
     - 8 s
     - 8 s
     - 7 s
     - 7 s
     - 9 s
     - 7 s
   * - comparator_offset
     - 35 s
     - 35 s
     - 34 s
     - 36 s
     - 35 s
     - 36 s
   * - path_offset
     - 113 s
     - 125 s
     - 122 s
     - 123 s
     - 125 s
     - 114 s
   * - buffer_stability
     - 5 s
     - 5 s
     - 5 s
     - 5 s
     - 5 s
     - 5 s
   * - power
     - 283 s
     - 293 s
     - 253 s
     - 296 s
     - 353 s
     - 219 s
   * - all benches
     - 634 s
     - 675 s
     - 597 s
     - 701 s
     - 750 s
     - 554 s
