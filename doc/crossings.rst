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

channel_lock, a 5 ms closed loop from each start side, runs at ss_cold_rc_high and
ff_hot_vdd_low, the crossings of each process end with the low supply and the other res
and cap corner. The other closed-loop benches (channel_small, channel_small_mm and
channel_stretch) and channel_lock at the other crossings were not run, so their rows are
listed as not run.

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
     - 7.372
     - 7.372
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 7.372
     - 7.372
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - oscillator_startup
     - at most 1 ms
     - 0.4395
     - 0.4395
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_amplitude
     - at least 88 mV
     - 122
     - 122
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_level_default
     - 85 to 115 mV
     - 122
     - 122
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - reference_phase
     - at most 20 deg
     - 12.35
     - 11.37, 11.35, 10.73, 9.637, 12.35, 11.21, 0.7312, 3.199, 2.856, 1.611, 1.138, 0.7975
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_second_harmonic
     - at most 5 %
     - 1.304
     - 1.304
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_third_harmonic
     - at most 3 %
     - 8.349
     - 8.349
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - power_up_excursion
     - at most 300 mV
     - 178.9
     - 178.9, 153.5, 157.7
     - met
     - ``signoff sim tools/crossings.toml power_up --corner ss_cold_rc_high -j 1 --out build/crossings/power_up/ss_cold_rc_high``
   * - power_cycle_excursion
     - at most 300 mV
     - 189.2
     - 189.2
     - met
     - ``signoff sim tools/crossings.toml power_cycle --corner ss_cold_rc_high -j 1 --out build/crossings/power_cycle/ss_cold_rc_high``
   * - j1_reach
     - at least 55.6 mV
     - 85.59
     - 85.59, 90.34
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_rc_high -j 1 --out build/crossings/j1_reach/ss_cold_rc_high``
   * - j1_reach_divider
     - at most 0.9
     - 0.588
     - 0.588, 0.5622
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_rc_high -j 1 --out build/crossings/j1_reach/ss_cold_rc_high``
   * - dither_purity
     - at least 40 dB
     - 62.31
     - 62.31
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ss_cold_rc_high -j 1 --out build/crossings/dither_purity/ss_cold_rc_high``
   * - lowpass_tune_purity
     - at least 40 dB
     - 51.55
     - 62.31, 54.31, 76.02, 51.55
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ss_cold_rc_high -j 1 --out build/crossings/lowpass_tune/ss_cold_rc_high``
   * - multiplier_offset_nominal
     - none, reported
     - 9.276e-08
     - 9.276e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ss_cold_rc_high -j 1 --out build/crossings/multiplier_offset/ss_cold_rc_high --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -2.292
     - -2.292
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_rc_high -j 1 --out build/crossings/comparator_offset/ss_cold_rc_high --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -2.292
     - -2.292
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_rc_high -j 1 --out build/crossings/comparator_offset/ss_cold_rc_high --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.05469
     - -0.05469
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
     - 2.003
     - 2.003
     - met
     - ``signoff sim tools/crossings.toml power --corner ss_cold_rc_high -j 1 --out build/crossings/power/ss_cold_rc_high``
   * - power_budget
     - at most 2.5 uW
     - 2.003
     - 2.003
     - met
     - ``signoff sim tools/crossings.toml power --corner ss_cold_rc_high -j 1 --out build/crossings/power/ss_cold_rc_high``
   * - lock
     - at most 25 mV
     - 10.43
     - 0.4241, 10.43
     - met
     - ``signoff sim tools/crossings.toml channel_lock --corner ss_cold_rc_high -j 1 --out build/crossings/channel_lock/ss_cold_rc_high``
   * - lock_divider
     - at most 0.9
     - 0.5916
     - 0.5916, 0.5585
     - met
     - ``signoff sim tools/crossings.toml channel_lock --corner ss_cold_rc_high -j 1 --out build/crossings/channel_lock/ss_cold_rc_high``
   * - lock_time
     - at most 2.6 ms
     - 3.503
     - 3.503, 3.204
     - missed
     - ``signoff sim tools/crossings.toml channel_lock --corner ss_cold_rc_high -j 1 --out build/crossings/channel_lock/ss_cold_rc_high``
   * - function_typical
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
     - 9.529
     - 9.529
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.529
     - 9.529
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - oscillator_startup
     - at most 1 ms
     - 0.4722
     - 0.4722
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_amplitude
     - at least 88 mV
     - 116.5
     - 116.5
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_level_default
     - 85 to 115 mV
     - 116.5
     - 116.5
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - reference_phase
     - at most 20 deg
     - 11.15
     - 10.99, 7.694, 6.038, 6.671, 11.16, 8.895, 1.526, 0.9499, 3.177, 2.699, 2.448, 3.123
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_second_harmonic
     - at most 5 %
     - 1.522
     - 1.522
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_third_harmonic
     - at most 3 %
     - 7.726
     - 7.726
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - power_up_excursion
     - at most 300 mV
     - 180.3
     - 180.3, 168, 113.9
     - met
     - ``signoff sim tools/crossings.toml power_up --corner ss_cold_vdd_high -j 1 --out build/crossings/power_up/ss_cold_vdd_high``
   * - power_cycle_excursion
     - at most 300 mV
     - 141.9
     - 141.9
     - met
     - ``signoff sim tools/crossings.toml power_cycle --corner ss_cold_vdd_high -j 1 --out build/crossings/power_cycle/ss_cold_vdd_high``
   * - j1_reach
     - at least 55.6 mV
     - 77.9
     - 77.9, 83.09
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_vdd_high -j 1 --out build/crossings/j1_reach/ss_cold_vdd_high``
   * - j1_reach_divider
     - at most 0.9
     - 0.6414
     - 0.6414, 0.5943
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_vdd_high -j 1 --out build/crossings/j1_reach/ss_cold_vdd_high``
   * - dither_purity
     - at least 40 dB
     - 66.83
     - 66.83
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ss_cold_vdd_high -j 1 --out build/crossings/dither_purity/ss_cold_vdd_high``
   * - lowpass_tune_purity
     - at least 40 dB
     - 54.21
     - 66.83, 57.27, 72.02, 54.21
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ss_cold_vdd_high -j 1 --out build/crossings/lowpass_tune/ss_cold_vdd_high``
   * - multiplier_offset_nominal
     - none, reported
     - -7.319e-08
     - -7.319e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/multiplier_offset/ss_cold_vdd_high --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -2.771
     - -2.771
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/comparator_offset/ss_cold_vdd_high --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -2.771
     - -2.771
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/comparator_offset/ss_cold_vdd_high --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.1094
     - -0.1094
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
     - 2.164
     - 2.164
     - met
     - ``signoff sim tools/crossings.toml power --corner ss_cold_vdd_high -j 1 --out build/crossings/power/ss_cold_vdd_high``
   * - power_budget
     - at most 2.5 uW
     - 2.164
     - 2.164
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
     - 0.2999
     - 0.2999
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_amplitude
     - at least 88 mV
     - 90.64
     - 90.64
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_level_default
     - 85 to 115 mV
     - 90.64
     - 90.64
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - reference_phase
     - at most 20 deg
     - 11.99
     - 10.82, 8.335, 10.9, 6.024, 7.091, 11.99, 1.96, 0.1216, 5.09, 4.619, 1.227, 2.825
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_second_harmonic
     - at most 5 %
     - 1.664
     - 1.664
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_third_harmonic
     - at most 3 %
     - 5.541
     - 5.541
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - power_up_excursion
     - at most 300 mV
     - 122.4
     - 122.4, 84.1, 83.72
     - met
     - ``signoff sim tools/crossings.toml power_up --corner ff_hot_vdd_low -j 1 --out build/crossings/power_up/ff_hot_vdd_low``
   * - power_cycle_excursion
     - at most 300 mV
     - 120.6
     - 120.6
     - met
     - ``signoff sim tools/crossings.toml power_cycle --corner ff_hot_vdd_low -j 1 --out build/crossings/power_cycle/ff_hot_vdd_low``
   * - j1_reach
     - at least 55.6 mV
     - 60.42
     - 60.42, 62.04
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_vdd_low -j 1 --out build/crossings/j1_reach/ff_hot_vdd_low``
   * - j1_reach_divider
     - at most 0.9
     - 0.8602
     - 0.8602, 0.8417
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_vdd_low -j 1 --out build/crossings/j1_reach/ff_hot_vdd_low``
   * - dither_purity
     - at least 40 dB
     - 45.51
     - 45.51
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ff_hot_vdd_low -j 1 --out build/crossings/dither_purity/ff_hot_vdd_low``
   * - lowpass_tune_purity
     - at least 40 dB
     - 43.46
     - 45.51, 48.83, 43.46, 51.55
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ff_hot_vdd_low -j 1 --out build/crossings/lowpass_tune/ff_hot_vdd_low``
   * - multiplier_offset_nominal
     - none, reported
     - 5.804e-08
     - 5.804e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/multiplier_offset/ff_hot_vdd_low --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -2.3
     - -2.3
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/comparator_offset/ff_hot_vdd_low --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -2.297
     - -2.297
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/comparator_offset/ff_hot_vdd_low --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - 0.02734
     - 0.02734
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
     - 2.09
     - 2.09
     - met
     - ``signoff sim tools/crossings.toml power --corner ff_hot_vdd_low -j 1 --out build/crossings/power/ff_hot_vdd_low``
   * - power_budget
     - at most 2.5 uW
     - 2.09
     - 2.09
     - met
     - ``signoff sim tools/crossings.toml power --corner ff_hot_vdd_low -j 1 --out build/crossings/power/ff_hot_vdd_low``
   * - lock
     - at most 25 mV
     - 10.82
     - 10.82, 1.623
     - met
     - ``signoff sim tools/crossings.toml channel_lock --corner ff_hot_vdd_low -j 1 --out build/crossings/channel_lock/ff_hot_vdd_low``
   * - lock_divider
     - at most 0.9
     - 0.8838
     - 0.8838, 0.8642
     - met
     - ``signoff sim tools/crossings.toml channel_lock --corner ff_hot_vdd_low -j 1 --out build/crossings/channel_lock/ff_hot_vdd_low``
   * - lock_time
     - at most 2.6 ms
     - 1.886
     - 1.781, 1.886
     - met
     - ``signoff sim tools/crossings.toml channel_lock --corner ff_hot_vdd_low -j 1 --out build/crossings/channel_lock/ff_hot_vdd_low``
   * - function_typical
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
     - 0.3831
     - 0.3831
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_amplitude
     - at least 88 mV
     - 91.76
     - 91.76
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_level_default
     - 85 to 115 mV
     - 91.76
     - 91.76
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - reference_phase
     - at most 20 deg
     - 14.55
     - 11.37, 10.75, 7.95, 10.29, 13.17, 14.55, 0.2862, 1.682, 1.89, 1.274, 3.032, 3.169
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_second_harmonic
     - at most 5 %
     - 1.654
     - 1.654
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_third_harmonic
     - at most 3 %
     - 5.614
     - 5.614
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - power_up_excursion
     - at most 300 mV
     - 136.3
     - 136.3, 88.39, 85.48
     - met
     - ``signoff sim tools/crossings.toml power_up --corner ff_hot_rc_low -j 1 --out build/crossings/power_up/ff_hot_rc_low``
   * - power_cycle_excursion
     - at most 300 mV
     - 124.6
     - 124.6
     - met
     - ``signoff sim tools/crossings.toml power_cycle --corner ff_hot_rc_low -j 1 --out build/crossings/power_cycle/ff_hot_rc_low``
   * - j1_reach
     - at least 55.6 mV
     - 60.98
     - 60.98, 62.56
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_rc_low -j 1 --out build/crossings/j1_reach/ff_hot_rc_low``
   * - j1_reach_divider
     - at most 0.9
     - 0.8551
     - 0.8551, 0.835
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_rc_low -j 1 --out build/crossings/j1_reach/ff_hot_rc_low``
   * - dither_purity
     - at least 40 dB
     - 55.91
     - 55.91
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ff_hot_rc_low -j 1 --out build/crossings/dither_purity/ff_hot_rc_low``
   * - lowpass_tune_purity
     - at least 40 dB
     - 53.37
     - 55.91, 60.87, 53.37, 66.08
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ff_hot_rc_low -j 1 --out build/crossings/lowpass_tune/ff_hot_rc_low``
   * - multiplier_offset_nominal
     - none, reported
     - 3.896e-08
     - 3.896e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ff_hot_rc_low -j 1 --out build/crossings/multiplier_offset/ff_hot_rc_low --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -3.302
     - -3.302
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_rc_low -j 1 --out build/crossings/comparator_offset/ff_hot_rc_low --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -3.3
     - -3.3
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_rc_low -j 1 --out build/crossings/comparator_offset/ff_hot_rc_low --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.1094
     - -0.1094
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
     - 3.105
     - 3.105
     - met
     - ``signoff sim tools/crossings.toml power --corner ff_hot_rc_low -j 1 --out build/crossings/power/ff_hot_rc_low``
   * - power_budget
     - at most 2.5 uW
     - 3.105
     - 3.105
     - missed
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
     - 9.458
     - 9.458
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.458
     - 9.458
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - oscillator_startup
     - at most 1 ms
     - 0.4758
     - 0.4758
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_amplitude
     - at least 88 mV
     - 112
     - 112
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_level_default
     - 85 to 115 mV
     - 112
     - 112
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - reference_phase
     - at most 20 deg
     - 12.89
     - 10.61, 12.65, 10.12, 11.25, 12.89, 7.399, 0.5442, 1.288, 0.9172, 0.798, 1.297, 2.164
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_second_harmonic
     - at most 5 %
     - 1.46
     - 1.46
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_third_harmonic
     - at most 3 %
     - 7.584
     - 7.584
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - power_up_excursion
     - at most 300 mV
     - 168.1
     - 168.1, 147.4, 149.6
     - met
     - ``signoff sim tools/crossings.toml power_up --corner tt_cold -j 1 --out build/crossings/power_up/tt_cold``
   * - power_cycle_excursion
     - at most 300 mV
     - 177.5
     - 177.5
     - met
     - ``signoff sim tools/crossings.toml power_cycle --corner tt_cold -j 1 --out build/crossings/power_cycle/tt_cold``
   * - j1_reach
     - at least 55.6 mV
     - 74.84
     - 74.84, 80.75
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_cold -j 1 --out build/crossings/j1_reach/tt_cold``
   * - j1_reach_divider
     - at most 0.9
     - 0.7161
     - 0.7161, 0.657
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_cold -j 1 --out build/crossings/j1_reach/tt_cold``
   * - dither_purity
     - at least 40 dB
     - 73.57
     - 73.57
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner tt_cold -j 1 --out build/crossings/dither_purity/tt_cold``
   * - lowpass_tune_purity
     - at least 40 dB
     - 55.96
     - 73.57, 59.55, 66.73, 55.96
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner tt_cold -j 1 --out build/crossings/lowpass_tune/tt_cold``
   * - multiplier_offset_nominal
     - none, reported
     - 2.076e-08
     - 2.076e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner tt_cold -j 1 --out build/crossings/multiplier_offset/tt_cold --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -2.053
     - -2.053
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_cold -j 1 --out build/crossings/comparator_offset/tt_cold --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -2.053
     - -2.053
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_cold -j 1 --out build/crossings/comparator_offset/tt_cold --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.02734
     - -0.02734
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
     - 1.992
     - 1.991
     - met
     - ``signoff sim tools/crossings.toml power --corner tt_cold -j 1 --out build/crossings/power/tt_cold``
   * - power_budget
     - at most 2.5 uW
     - 1.992
     - 1.991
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
     - 9.211
     - 9.211
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.211
     - 9.211
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - oscillator_startup
     - at most 1 ms
     - 0.3623
     - 0.3623
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_amplitude
     - at least 88 mV
     - 103.1
     - 103.1
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_level_default
     - 85 to 115 mV
     - 103.1
     - 103.1
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - reference_phase
     - at most 20 deg
     - 12.35
     - 8.423, 6.752, 7.872, 12.35, 8.935, 10.43, 0.26, 1.464, 2.545, 2.406, 2.801, 1.607
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_second_harmonic
     - at most 5 %
     - 1.564
     - 1.564
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_third_harmonic
     - at most 3 %
     - 6.685
     - 6.685
     - missed
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - power_up_excursion
     - at most 300 mV
     - 143.8
     - 99.18, 101.2, 143.8
     - met
     - ``signoff sim tools/crossings.toml power_up --corner tt_hot -j 1 --out build/crossings/power_up/tt_hot``
   * - power_cycle_excursion
     - at most 300 mV
     - 99.23
     - 99.23
     - met
     - ``signoff sim tools/crossings.toml power_cycle --corner tt_hot -j 1 --out build/crossings/power_cycle/tt_hot``
   * - j1_reach
     - at least 55.6 mV
     - 67.68
     - 67.68, 70.45
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_hot -j 1 --out build/crossings/j1_reach/tt_hot``
   * - j1_reach_divider
     - at most 0.9
     - 0.8029
     - 0.8029, 0.7567
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_hot -j 1 --out build/crossings/j1_reach/tt_hot``
   * - dither_purity
     - at least 40 dB
     - 64.14
     - 64.14
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner tt_hot -j 1 --out build/crossings/dither_purity/tt_hot``
   * - lowpass_tune_purity
     - at least 40 dB
     - 57.59
     - 64.14, 67.68, 57.59, 60.24
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner tt_hot -j 1 --out build/crossings/lowpass_tune/tt_hot``
   * - multiplier_offset_nominal
     - none, reported
     - -7.584e-08
     - -7.584e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner tt_hot -j 1 --out build/crossings/multiplier_offset/tt_hot --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -3.057
     - -3.057
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_hot -j 1 --out build/crossings/comparator_offset/tt_hot --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -3.055
     - -3.055
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_hot -j 1 --out build/crossings/comparator_offset/tt_hot --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.08203
     - -0.08203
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
     - 2.008
     - 2.008
     - met
     - ``signoff sim tools/crossings.toml power --corner tt_hot -j 1 --out build/crossings/power/tt_hot``
   * - power_budget
     - at most 2.5 uW
     - 2.008
     - 2.008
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
     - 20 s
     - 25 s
     - 24 s
     - 30 s
     - 27 s
     - 22 s
   * - power_up
     - 12 s
     - 18 s
     - 12 s
     - 13 s
     - 15 s
     - 14 s
   * - power_cycle
     - 18 s
     - 23 s
     - 22 s
     - 24 s
     - 24 s
     - 18 s
   * - j1_reach
     - 62 s
     - 67 s
     - 46 s
     - 49 s
     - 82 s
     - 50 s
   * - dither_purity
     - 8 s
     - 9 s
     - 9 s
     - 8 s
     - 7 s
     - 5 s
   * - lowpass_tune
     - 8 s
     - 13 s
     - 10 s
     - 11 s
     - 11 s
     - 10 s
   * - multiplier_offset
     - 9 s
     - 6 s
     - 9 s
     - 6 s
     - 7 s
     - 9 s
   * - comparator_offset
     - 27 s
     - 27 s
     - 20 s
     - 24 s
     - 24 s
     - 29 s
   * - path_offset
     - 36 s
     - 42 s
     - 46 s
     - 49 s
     - 65 s
     - 44 s
   * - buffer_stability
     - 5 s
     - 6 s
     - 5 s
     - 6 s
     - 6 s
     - 5 s
   * - power
     - 484 s
     - 442 s
     - 280 s
     - 320 s
     - 425 s
     - 284 s
   * - channel_lock
     - 309 s
     - not run
     - 226 s
     - not run
     - not run
     - not run
   * - all benches
     - 999 s
     - 679 s
     - 711 s
     - 540 s
     - 692 s
     - 490 s
