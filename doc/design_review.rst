Design review
=============

The architecture was reviewed before any design work (drawtune design review of the plan, findings
R1 to R9). Each finding came with a failing case worked through the architecture's own numbers. A
second set of cases came later from reading the architecture and the specification, without
simulation (S1 below). F1 to F7 come from the review of the first cut, held on the whole channel
in transistors after it locked at typical. The first cut was reviewed again once it locked at typical (F rows). The
table keeps the failing case, its severity, the fix and the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A passive plant has a slope of at most 1, so a 55 mV dither cannot give J1 = 50 mV at 250 mV
       from the optimum, and the lock row could not be set up.
     - critical
     - Dither of at least 57 mV at u at every corner. A channel bench prints no err_mv when the
       divider would have to exceed 1.
     - ``oscillator`` prints amp_mv at u, held by the project row dither_amplitude. Every channel
       bench prints j1_start_mv and gives no err_mv when J1 cannot be set within 3%.
   * - R2
     - A low-resistance preset switch shunts the dither on the hold node, so J1 cannot be measured
       with u held.
     - major
     - The preset path is a linear poly resistor of about 20 MOhm in series with a transmission gate.
     - Channel benches measure J1 over the last dither period before release (j1_start_mv).
       ``oscillator`` prints the dither at u with preset asserted and after release.
   * - R3
     - Opening a low-resistance preset at a clock edge leaves the mean hold voltage up to A_d away from
       vpreset, so the start point is not defined.
     - major
     - The high-resistance preset leaves the dither-averaged hold voltage at vpreset. The start is the
       mean of u over the last dither period before release.
     - Channel benches print u_start_mv for each side.
   * - R4
     - Equal dummy loads make the supply ramp excite only the ring's common mode, so start-up waits on
       an accidental seed.
     - major
     - One deliberate seed capacitor on one output of stage 1 only.
     - ``oscillator`` starts from the zero state with preset asserted at every corner (row
       oscillator_startup). The ring does not see phase_sel, which only picks a tap after it.
   * - R5
     - Unchopped Gilbert loads and a soft-switched quad leave several mV of offset referred to J1.
     - major
     - The reference is squared so the quad switches hard. The load mismatch was then found to be
       too large unchopped, so the load drains are swapped with the reference as well.
     - ``multiplier_offset`` (20 samples, reported) and ``path_offset`` (20 samples, row path_offset).
   * - R6
     - Judging mean plus 3 s over 20 samples fails often when the true 3 sigma is close to 1.5 mV.
     - major
     - The path is budgeted at 1.0 mV at 3 sigma with a systematic mean under 0.1 mV.
     - ``path_offset`` at 20 samples at tt.
   * - R7
     - A Butterworth lowpass at 0.4 f_d loses its 40 dB at 2 f_d once fc/f_d drifts by 8%, and
       tune codes above nominal lose more.
     - major
     - Third-order elliptic gm-C lowpass with a floating-capacitor zero near 2 f_d, tune steps within
       15% of nominal.
     - ``dither_purity`` at every corner, ``lowpass_tune`` at every corner and tune code (project
       row lowpass_tune_purity).
   * - R8
     - The CPU count left out ramps, samples, faults and the build, and did not fit CI on two cores.
     - major
     - One start side for the mismatch bench, short searches, faults on short benches, timing written
       down before corners are added.
     - CPU times of one closed-loop run and of the whole CI run are recorded in the README.
   * - R9
     - The hold node reaches u_opt plus or minus 250 mV plus the dither, beyond the buffer's checked
       range of 0.6 to 1.2 V.
     - minor
     - The buffer is checked at u = 0.55, 0.9 and 1.25 V.
     - ``buffer_stability`` at every corner.
   * - S1
     - The reference phase codes had no agreed direction or tap table. With a 120 degree plant delay and
       phase_sel = 01, a lead instead of a lag puts the reference 240 degrees from the metric and the
       loop runs away, while every row with a fast plant still passes.
     - major
     - Each angle is the lag of the reference behind the dither at the hold node. The oscillator cell
       holds the tap and polarity table for all six settings and the sequencer decodes phase_sel and
       phase_inv to that table.
     - ``oscillator`` measures the lag of all six settings (project row reference_phase, at most 20
       degrees of error, where a wrong tap or polarity gives 60 or more).
   * - F1
     - At ss_cold the lower start side of channel_lock reached J1 = 48.5 mV with the plant's divider at
       1, so the lock row had no figure there. The plant's slope 250 mV below the optimum fell from 0.75
       to 0.65 because its two knees moved apart with the thresholds.
     - major
     - The plant's clamp and floor come through replicas of its branch diodes, so the knees stay put at
       every corner, and its divider is 40 MOhm a side. Cc takes 0.94 of the hold node, which raises
       the dither at u to about 100 mV at the same step size. The ring bias units grew to 2 x 8 um so
       the dither holds over mismatch.
     - ``channel_lock`` at every corner (rows lock and, for the project, lock_divider at most 0.9 on
       both sides). ``oscillator`` and ``oscillator_mm`` (dither_amplitude and
       dither_amplitude_mismatch, at least 88 mV). doc/crossings.rst for the crossed corners.
   * - F2
     - path_offset spanned -1.29 to +1.15 mV over 20 samples before the comparator was drawn, with
       little room for the extraction.
     - major
     - The breakdown by block (doc/path_offset_breakdown.rst) found the lowpass's own offset the largest
       share, not the multiplier's. The multiplier's current was doubled, which doubles the gain ahead
       of the lowpass. The comparator's second stage and mirror were enlarged (Comparator residual
       offset).
     - ``path_offset`` at 20 samples at tt with the comparator extracted, and ``make offset-breakdown``.
   * - F3
     - The oscillator and path offset benches measured in nutmeg loops that no test covered, so a
       swapped edge or sign would have passed.
     - major
     - The measurements are functions of benches/measure.py, called on wrdata traces.
     - pytest (tests/test_measure.py), ``oscillator`` and ``path_offset`` at tt against the figures of
       the loop versions.
   * - F4
     - The dither at u carries about 2% second and 7.8% third harmonic. A second harmonic moves the
       lock point by up to half its own amplitude.
     - minor
     - Both harmonics are measured at u with preset asserted, the second held under 5% of the first.
     - ``oscillator`` at every corner (project rows dither_second_harmonic and, reported,
       dither_third_harmonic).
   * - F5
     - u rose to about 1.65 V for some 50 us during the supply ramp, because the buffer's output pfet
       conducted before its bias line came up. Then the ring's follower output stepped up as the
       oscillator's bias came up, and Cc put most of that onto hold.
     - minor
     - A start-up branch in the buffer holds the output pfet off until the bias line carries current.
       A timed clamp in the charge pump ties hold to vpreset for the first 0.3 to 0.45 ms.
     - ``power_up`` at every corner with vpreset at 0.65, 0.9 and 1.15 V (project row
       power_up_excursion, at most 300 mV above vpreset), and ``power_cycle`` after a 10 ms supply
       dip (project row power_cycle_excursion).
   * - F6
     - The multiplier's preset port drove nothing.
     - minor
     - The port is removed from the cell, the top cell and the benches. The coupled nodes settle through
       their followers within the preset interval, as the cell notes.
     - The netlists.
   * - F7
     - The whole .ci/run took 257 CPU minutes, so it could not finish in 120 minutes on two cores. One
       side of a channel bench cost 406 to 425 s of CPU.
     - major
     - The pre-run that sets the plant's divider runs with the logic held in reset, one a start side.
       The closed loops use device bypass and the default truncation tolerance that XSPICE had
       lowered, and check their own J1 when preset falls, so a miss costs 0.87 ms instead of a
       whole closed loop. The charge pump's unit legs are m groups and the comparator's reference
       mirrors are drawn as three wide fingers, 43 fewer devices in every closed loop. The channel,
       power, path offset, oscillator and comparator offset decks solve on KLU. A clean-clone
       .ci/run of a957225 took 142 CPU minutes and 20.5 minutes on 8 cores; its longest deck ran
       for 443 s.
     - /usr/bin/time on .ci/run on a clean clone, recorded in the README (Run time).
   * - F8
     - rst_n comes from outside with no relation to clk, and it cleared and released every register
       of the sequencer directly. A release within a register's recovery window could leave the
       slot pair and the preset counter one edge apart, so az and strobe would no longer follow the
       slot table and the preset could end a decision early.
     - major
     - A two-register synchroniser asserts reset at once and releases it on the second rising edge
       after rst_n rises. Preset now falls one decision period later (0.8975 ms), and the channel
       decks read J1 and halt their start check at the new time.
     - ``sequencer_bench`` (reset in mid-run, preset length) and ``sequencer_reset`` in Icarus,
       ``sequencer_flow`` (timed through the synchroniser at both corners).
   * - F9
     - At ff, 70 C with the poly and MIM low, outside the locked corners, the dither at u fell to
       86 mV (1.62 V) and 87 mV (1.98 V), under the 88 mV that J1 = 50 mV needs with the divider at
       0.9, and one lpf_tune code kept 39.5 dB at 2 f_d.
     - minor
     - Rsense of the ring's swing reference went from 70 to 64 MOhm, so more of each tail follows the
       poly, and the lowpass's floating capacitors from 3.3 to 3.0 um, which lifts the notch
       between the slow-dither and fast-dither corners (doc/failures/crossed-corner-dither-and-notch.rst).
     - ``make crossings`` (doc/crossings.rst), and the oscillator and lowpass_tune rows at the
       locked corners.

