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

Every figure is from the schematic. The mismatch benches (multiplier_offset,
comparator_offset and path_offset) ran once without mismatch, with their 20-sample rows
left out, so they show that the gradient path works at each crossing and give its
systematic offset only. The power row is held by the specification at tt alone, and is
judged here against the same bar for comparison. The rows j1_reach, frequency_margin and
those ending in _nominal are printed only. J1 at full divider must reach
50 mV / 0.9 = 55.6 mV from both start points, so that the lock benches can scale the plant
to J1 = 50 mV with the divider at most 0.9.

The closed-loop channel benches (channel_lock, channel_small, channel_small_mm and
channel_stretch) were not run at the crossings, so their rows are listed as not run.
Each of them runs two pre-runs and a 5 ms closed loop for every start side, and one
closed loop alone took 158 s of CPU at tt.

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
     - none
     - none
     - failed (not measured, signoff exit 1)
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - none
     - none
     - failed (not measured (stretch), signoff exit 1)
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - oscillator_startup
     - at most 1 ms
     - none
     - none
     - failed (not measured, signoff exit 1)
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - dither_amplitude
     - at least 57 mV
     - none
     - none
     - failed (not measured, signoff exit 1)
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - reference_phase
     - at most 20 deg
     - none
     - none
     - failed (not measured, signoff exit 1)
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_rc_high -j 1 --out build/crossings/oscillator/ss_cold_rc_high``
   * - j1_reach
     - at least 55.6 mV
     - 58.62
     - 58.63, 62.8
     - met
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_rc_high -j 1 --out build/crossings/j1_reach/ss_cold_rc_high``
   * - dither_purity
     - at least 40 dB
     - 78.03
     - 78.03
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ss_cold_rc_high -j 1 --out build/crossings/dither_purity/ss_cold_rc_high``
   * - lowpass_tune_purity
     - at least 40 dB
     - 53.47
     - 78.03, 57.58, 61.02, 53.47
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ss_cold_rc_high -j 1 --out build/crossings/lowpass_tune/ss_cold_rc_high``
   * - multiplier_offset_nominal
     - none, reported
     - -1.582e-07
     - -1.582e-07
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ss_cold_rc_high -j 1 --out build/crossings/multiplier_offset/ss_cold_rc_high --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -0.1251
     - -0.1251
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_rc_high -j 1 --out build/crossings/comparator_offset/ss_cold_rc_high --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -0.1251
     - -0.1251
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_rc_high -j 1 --out build/crossings/comparator_offset/ss_cold_rc_high --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.03145
     - -0.03145
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner ss_cold_rc_high -j 1 --out build/crossings/path_offset/ss_cold_rc_high --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 81.24
     - 81.24, 84.92, 88.4
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner ss_cold_rc_high -j 1 --out build/crossings/buffer_stability/ss_cold_rc_high``
   * - power
     - at most 4 uW
     - 1.288
     - 1.288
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
     - 9.391
     - 9.391
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.391
     - 9.391
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - oscillator_startup
     - at most 1 ms
     - 0.1128
     - 0.1128
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - dither_amplitude
     - at least 57 mV
     - 79.8
     - 79.8
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - reference_phase
     - at most 20 deg
     - 11.13
     - 9.689, 7.245, 7.304, 7.669, 11.13, 10.88, 1.417, 0.9283, 4.901, 4.227, 2.862, 2.062
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ss_cold_vdd_high -j 1 --out build/crossings/oscillator/ss_cold_vdd_high``
   * - j1_reach
     - at least 55.6 mV
     - 54.8
     - 54.8, 58.63
     - missed
     - ``signoff sim tools/crossings.toml j1_reach --corner ss_cold_vdd_high -j 1 --out build/crossings/j1_reach/ss_cold_vdd_high``
   * - dither_purity
     - at least 40 dB
     - 66.61
     - 66.61
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ss_cold_vdd_high -j 1 --out build/crossings/dither_purity/ss_cold_vdd_high``
   * - lowpass_tune_purity
     - at least 40 dB
     - 58.99
     - 66.61, 66.76, 58.99, 59.74
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ss_cold_vdd_high -j 1 --out build/crossings/lowpass_tune/ss_cold_vdd_high``
   * - multiplier_offset_nominal
     - none, reported
     - -8.294e-08
     - -8.294e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/multiplier_offset/ss_cold_vdd_high --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -1.57e-05
     - -1.57e-05
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/comparator_offset/ss_cold_vdd_high --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -1.195e-05
     - -1.195e-05
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/comparator_offset/ss_cold_vdd_high --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.03189
     - -0.03189
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner ss_cold_vdd_high -j 1 --out build/crossings/path_offset/ss_cold_vdd_high --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 76.17
     - 76.16, 79.47, 82.56
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner ss_cold_vdd_high -j 1 --out build/crossings/buffer_stability/ss_cold_vdd_high``
   * - power
     - at most 4 uW
     - 1.621
     - 1.621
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
     - 11.82
     - 11.82
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 11.82
     - 11.82
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - oscillator_startup
     - at most 1 ms
     - 0.1701
     - 0.1701
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - dither_amplitude
     - at least 57 mV
     - 62.91
     - 62.91
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - reference_phase
     - at most 20 deg
     - 12.16
     - 10.71, 11.67, 12.16, 5.37, 11.65, 11.87, 2.815, 4.5, 6.895, 4.742, 0.2704, 4.436
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_vdd_low -j 1 --out build/crossings/oscillator/ff_hot_vdd_low``
   * - j1_reach
     - at least 55.6 mV
     - 45.15
     - 46.09, 45.14
     - missed
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_vdd_low -j 1 --out build/crossings/j1_reach/ff_hot_vdd_low``
   * - dither_purity
     - at least 40 dB
     - 48.61
     - 48.61
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ff_hot_vdd_low -j 1 --out build/crossings/dither_purity/ff_hot_vdd_low``
   * - lowpass_tune_purity
     - at least 40 dB
     - 47.43
     - 48.61, 50.41, 47.43, 51.72
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ff_hot_vdd_low -j 1 --out build/crossings/lowpass_tune/ff_hot_vdd_low``
   * - multiplier_offset_nominal
     - none, reported
     - 1.46e-08
     - 1.46e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/multiplier_offset/ff_hot_vdd_low --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - 6.75e-05
     - 6.75e-05
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/comparator_offset/ff_hot_vdd_low --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 6.625e-05
     - 6.625e-05
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/comparator_offset/ff_hot_vdd_low --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.03101
     - -0.03101
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner ff_hot_vdd_low -j 1 --out build/crossings/path_offset/ff_hot_vdd_low --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 70.21
     - 70.21, 72.88, 75.47
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner ff_hot_vdd_low -j 1 --out build/crossings/buffer_stability/ff_hot_vdd_low``
   * - power
     - at most 4 uW
     - 1.479
     - 1.479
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
     - 11.91
     - 11.91
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 11.91
     - 11.91
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - oscillator_startup
     - at most 1 ms
     - 0.1724
     - 0.1724
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - dither_amplitude
     - at least 57 mV
     - 63.59
     - 63.59
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - reference_phase
     - at most 20 deg
     - 12.36
     - 10.51, 12.36, 9.041, 8.98, 7.652, 5.819, 1.32, 0.7489, 1.86, 4.028, 4.314, 1.86
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner ff_hot_rc_low -j 1 --out build/crossings/oscillator/ff_hot_rc_low``
   * - j1_reach
     - at least 55.6 mV
     - 45.58
     - 46.04, 45.58
     - missed
     - ``signoff sim tools/crossings.toml j1_reach --corner ff_hot_rc_low -j 1 --out build/crossings/j1_reach/ff_hot_rc_low``
   * - dither_purity
     - at least 40 dB
     - 54.04
     - 54.04
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner ff_hot_rc_low -j 1 --out build/crossings/dither_purity/ff_hot_rc_low``
   * - lowpass_tune_purity
     - at least 40 dB
     - 52.7
     - 54.04, 56.33, 52.7, 58.2
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner ff_hot_rc_low -j 1 --out build/crossings/lowpass_tune/ff_hot_rc_low``
   * - multiplier_offset_nominal
     - none, reported
     - -8.842e-08
     - -8.842e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner ff_hot_rc_low -j 1 --out build/crossings/multiplier_offset/ff_hot_rc_low --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -1.988
     - -1.988
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_rc_low -j 1 --out build/crossings/comparator_offset/ff_hot_rc_low --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -1.988
     - -1.988
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner ff_hot_rc_low -j 1 --out build/crossings/comparator_offset/ff_hot_rc_low --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.03177
     - -0.03178
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner ff_hot_rc_low -j 1 --out build/crossings/path_offset/ff_hot_rc_low --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 70.37
     - 70.37, 72.91, 75.32
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner ff_hot_rc_low -j 1 --out build/crossings/buffer_stability/ff_hot_rc_low``
   * - power
     - at most 4 uW
     - 2.343
     - 2.343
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
     - 9.32
     - 9.32
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.32
     - 9.32
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - oscillator_startup
     - at most 1 ms
     - 0.1139
     - 0.1139
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - dither_amplitude
     - at least 57 mV
     - 76.36
     - 76.36
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - reference_phase
     - at most 20 deg
     - 11.65
     - 9.131, 7.597, 10.78, 7.55, 11.65, 9.817, 4.396, 1.827, 0.1179, 3.262, 0.5073, 2.584
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_cold -j 1 --out build/crossings/oscillator/tt_cold``
   * - j1_reach
     - at least 55.6 mV
     - 51.88
     - 51.88, 56.51
     - missed
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_cold -j 1 --out build/crossings/j1_reach/tt_cold``
   * - dither_purity
     - at least 40 dB
     - 62.95
     - 62.95
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner tt_cold -j 1 --out build/crossings/dither_purity/tt_cold``
   * - lowpass_tune_purity
     - at least 40 dB
     - 57.6
     - 62.95, 75.43, 57.6, 63.44
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner tt_cold -j 1 --out build/crossings/lowpass_tune/tt_cold``
   * - multiplier_offset_nominal
     - none, reported
     - -1.452e-08
     - -1.452e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner tt_cold -j 1 --out build/crossings/multiplier_offset/tt_cold --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - -8.78e-05
     - -8.78e-05
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_cold -j 1 --out build/crossings/comparator_offset/tt_cold --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - -8.905e-05
     - -8.905e-05
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_cold -j 1 --out build/crossings/comparator_offset/tt_cold --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.0316
     - -0.0316
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner tt_cold -j 1 --out build/crossings/path_offset/tt_cold --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 75.74
     - 75.74, 79.16, 82.4
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner tt_cold -j 1 --out build/crossings/buffer_stability/tt_cold``
   * - power
     - at most 4 uW
     - 1.445
     - 1.445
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
     - 9.095
     - 9.095
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - frequency_margin
     - 6.83 to 12.83 kHz
     - 9.095
     - 9.095
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - oscillator_startup
     - at most 1 ms
     - 0.1235
     - 0.1235
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - dither_amplitude
     - at least 57 mV
     - 71.78
     - 71.78
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - reference_phase
     - at most 20 deg
     - 10.73
     - 5.851, 10.73, 9.244, 10.73, 7.324, 6.607, 1.486, 0.278, 5.235, 3.944, 0.7643, 2.765
     - met
     - ``signoff sim tools/crossings.toml oscillator --corner tt_hot -j 1 --out build/crossings/oscillator/tt_hot``
   * - j1_reach
     - at least 55.6 mV
     - 51.69
     - 51.74, 51.69
     - missed
     - ``signoff sim tools/crossings.toml j1_reach --corner tt_hot -j 1 --out build/crossings/j1_reach/tt_hot``
   * - dither_purity
     - at least 40 dB
     - 56.48
     - 56.48
     - met
     - ``signoff sim tools/crossings.toml dither_purity --corner tt_hot -j 1 --out build/crossings/dither_purity/tt_hot``
   * - lowpass_tune_purity
     - at least 40 dB
     - 53.76
     - 56.48, 62.55, 53.76, 70.37
     - met
     - ``signoff sim tools/crossings.toml lowpass_tune --corner tt_hot -j 1 --out build/crossings/lowpass_tune/tt_hot``
   * - multiplier_offset_nominal
     - none, reported
     - -4.503e-08
     - -4.503e-08
     - reported
     - ``signoff sim tools/crossings.toml multiplier_offset --corner tt_hot -j 1 --out build/crossings/multiplier_offset/tt_hot --samples 0``
   * - comparator_offset_raw_nominal
     - none, reported
     - 4.47e-05
     - 4.47e-05
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_hot -j 1 --out build/crossings/comparator_offset/tt_hot --samples 0``
   * - comparator_offset_residual_nominal
     - none, reported
     - 4.47e-05
     - 4.47e-05
     - reported
     - ``signoff sim tools/crossings.toml comparator_offset --corner tt_hot -j 1 --out build/crossings/comparator_offset/tt_hot --samples 0``
   * - path_offset_nominal
     - -1.5 to 1.5 mV
     - -0.03146
     - -0.03146
     - met
     - ``signoff sim tools/crossings.toml path_offset --corner tt_hot -j 1 --out build/crossings/path_offset/tt_hot --samples 0``
   * - buffer_stability
     - at least 60 deg
     - 75.42
     - 75.42, 78.29, 80.98
     - met
     - ``signoff sim tools/crossings.toml buffer_stability --corner tt_hot -j 1 --out build/crossings/buffer_stability/tt_hot``
   * - power
     - at most 4 uW
     - 1.5
     - 1.5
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
     - 31 s
     - 41 s
     - 33 s
     - 39 s
     - 26 s
     - 25 s
   * - j1_reach
     - 108 s
     - 127 s
     - 116 s
     - 139 s
     - 137 s
     - 112 s
   * - dither_purity
     - 8 s
     - 7 s
     - 9 s
     - 9 s
     - 7 s
     - 8 s
   * - lowpass_tune
     - 12 s
     - 11 s
     - 11 s
     - 14 s
     - 10 s
     - 11 s
   * - multiplier_offset
     - 6 s
     - 6 s
     - 9 s
     - 7 s
     - 6 s
     - 7 s
   * - comparator_offset
     - 11 s
     - 12 s
     - 12 s
     - 13 s
     - 14 s
     - 14 s
   * - path_offset
     - 71 s
     - 71 s
     - 80 s
     - 73 s
     - 79 s
     - 93 s
   * - buffer_stability
     - 5 s
     - 4 s
     - 5 s
     - 5 s
     - 4 s
     - 4 s
   * - power
     - 355 s
     - 394 s
     - 359 s
     - 409 s
     - 441 s
     - 283 s
   * - all benches
     - 608 s
     - 675 s
     - 633 s
     - 709 s
     - 723 s
     - 558 s
