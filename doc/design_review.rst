Design review
=============

The architecture was reviewed before any design work (drawtune design review of the plan, findings
R1 to R9). Each finding came with a failing case worked through the architecture's own numbers. A
second set of cases came later from reading the architecture and the specification, without
simulation (S1 below). F1 to F9 come from the review of the first cut, held on the whole channel
in transistors after it locked at typical, and F10 to F20 from the review of the finished
specification with the comparator drawn. P1 to P5 come from the review of the plan for the rebuilt
oscillator, the adaptive step and the drawn blocks. The table keeps the failing case, its severity,
the fix and the bench or run that now covers it, or says that the fix is not built yet.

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
   * - F10
     - The model set that the sign-off loads turns sky130_fd_pr__res_xhigh_po's body into a
       voltage-dependent resistor and drops its temperature coefficient, so the ring's xhigh loads
       and Rsense read the same at 0 and 70 C. In silicon the dither at ff, 70 C, 1.62 V with the
       poly low would be about 12.7 to 13.4 kHz and 86 to 88 mV instead of the simulated 11.98 kHz
       and 90.7 mV.
     - major
     - Nothing that sets f_d, the dither or the notch may rest on xhigh poly. The ring is rebuilt as
       a gm-C ring biased like the lowpass, with an amplitude loop.
     - Not in the product yet (signoff/pending, oscillator). A gm-C ring was built in four
       attempts and kept out of the product, because its dither spreads 82.6 to 108.7 mV (sigma
       7.7 mV) over the mismatch samples at best, against 88 mV in every sample
       (doc/gm_c_oscillator.rst). Its xhigh poly sets only a common-mode tap, a loop zero and a
       bias resistor, and halving the tap moved f_d by 9% through the strips' capacitance.
   * - F11
     - The specification asks for a three-stage gm-C ring with amplitude control. The ring is Gm-R-C
       with its swing set open loop: 6.7 to 7.3% third harmonic, 90.7 to 122 mV at u over the
       crossings, no way to set it, and f_d follows 1/RC while the lowpass follows gm/C.
     - major
     - A gm-C ring kept near its linear range, a proportional-integral amplitude loop and a
       ratio-set gain stage whose ratio the level pins switch (P2, P3).
     - Not in the product yet (signoff/pending, oscillator). The gm-C attempts gave 0.3 to 0.7%
       third harmonic, 1.65 to 2.3% second, f_d from 8.35 to 10.46 kHz and at least 52 dB of
       lowpass_tune_purity at the locked corners, and every level within 15% of its nominal
       (doc/gm_c_oscillator.rst). The sequencer decodes the level pins (sequencer_bench).
   * - F12
     - The start-up clamp's nfet sees 0.72 V of gate drive with 0.9 V of back bias at ss_cold with
       vpreset = 0.9 V, and power_up_excursion ran only at vpreset = 0.65 V. A run at 0.9 and
       1.15 V gave 112 to 172 mV, so the clamp holds; the finding is missing coverage.
     - minor
     - The excursion is judged at three vpreset values.
     - ``power_up`` at every corner with vpreset at 0.65, 0.9 and 1.15 V (project row
       power_up_excursion): 101 to 172 mV above vpreset over the three corners and values in the clean-clone run of 2a8586e.
   * - F13
     - The clamp's timer capacitor was discharged only by junction leakage. After 1 ms on, 10 ms
       with the supply and reference off and preset held, the timer still held 258, 344 and 115 mV
       at tt, ss_cold and ff_hot, the clamp let go early, and u peaked up to 339 mV above vpreset,
       over the 300 mV of the excursion row.
     - major
     - An lvt pfet from the timer to vss with its gate and well on vdd empties the timer while the
       supply is low (doc/failures/clamp-timer-rearm.rst). Reset cannot re-arm it, because it reaches
       the charge pump only as preset, which holds for 16 decisions.
     - ``power_cycle`` at every corner (project row power_cycle_excursion, at most 300 mV):
       102 to 153 mV in the clean-clone run of 2a8586e, where the timer now returns at under 2 mV.
   * - F14
     - The false-edge note said the closed-loop benches ran gear while they ran trapezoidal, and no
       measurement would fail on an extra reference edge in a closed loop.
     - minor
     - The note says what the decks run (gear, since the closed loops adopted it). The start and
       closed-loop measurements fail on more than one rising reference edge within a dither period.
     - pytest (tests/test_measure.py, a trace with an extra edge 2 us after a real one), and every
       channel bench at every corner.
   * - F15
     - comparator_offset drove the comparator from 200 kOhm and 1 pF, while the lowpass output is
       about 48 MOhm and 170 fF, so the charge switched onto the comparator's inputs at the
       auto-zero edges was missing from the residual.
     - minor
     - The bench drives the comparator through 48 MOhm and 170 fF a side and reads the trips on the
       source, ahead of that impedance (doc/comparator_offset.rst).
     - ``comparator_offset`` at 20 samples: residual sigma 1.11 mV and raw sigma 2.94 mV in the clean-clone run of 2a8586e (1.00 and 2.87 mV from the old source), and the residual without mismatch moved from +0.2 to -2.5 mV at tt. The residual is reported, not
       bound. ``path_offset`` drives the comparator from the lowpass itself and already held this
       charge.
   * - F16
     - The comparator's layout takes 104,790 um2, most of it two 15 MOhm poly meanders and tracks
       across one row. The other blocks drawn finger by finger would take a closed loop from about
       394 to about 734 devices.
     - major
     - The comparator within 45,000 um2, every block within its area budget, and merged fingers
       with mult restored in the simulated netlists, or fewer, wider fingers.
     - The drawing of the gradient path and the comparator's redraw, with their area rows and the
       paired CPU ratio. Not started.
   * - F17
     - A clean clone of a451114 took 225 CPU minutes on the review's host, 152 to 166 in this
       project's runs. On two cores that needs about 115 of CI's 120 minutes.
     - major
     - An output clamp in the multiplier removes most of the failed Newton solves at the reference
       edges (doc/failures/reference-edge-newton.rst), gear integration at the trapezoidal error
       bound damps the ringing after every edge, the RTL sequencer gets a digital clock, and the
       optimum sweep shares its load with the first pre-run. path_offset finds its trip points by a
       search instead of two ramps. After these three recorded attempts a closed loop runs at 0.74
       of a451114's CPU (median of three paired runs, 0.735 to 0.785), not at the 0.7 aimed for.
       The adaptive step then added 9% (1.089 against c1e8f1f), about 0.81 in all (signoff/pending).
     - ``make paired-cpu`` (README, Run time), and /usr/bin/time on a quiet clean-clone .ci/run:
       116 CPU minutes for the run of 2a8586e.
   * - F18
     - Ten decks included the kit's standard cells by a fixed install path.
     - minor
     - The standard cells come in through the configurations' [spice] include under $PDK_ROOT, and
       no deck names an install path.
     - A clean-clone .ci/run with PDK_ROOT given as a second path to the same kit (README, Run
       time), whose generated decks name only that path.
   * - F19
     - With a fixed step, gain codes 2 and 3 miss the 25 mV band at 5 ms at tt and ss_cold, and lock
       takes 2.9 to 3.7 ms from 250 mV.
     - minor
     - The adaptive step, with the gain pin as its final step (P1).
     - Built. lock_time from channel_lock at every corner (at most 2.6 ms) and the model's records
       over K, start offset and gain code (Records of the adaptive step).
   * - F20
     - The committed lock plot predated the start-up clamp, and ``make sim`` rewrote that tracked
       file.
     - minor
     - ``make sim`` plots into build/. ``make lock-plot`` writes doc/lock_tt.png from a named whole
       run, and the title gives each block's netlist.
     - ``make sim`` on a fresh clone followed by git status, and doc/lock_tt.png from the run that
       the README names.
   * - P1
     - With K = 4 the adaptive step never settles: it toggles between 10 and 20 mV and u cycles over
       about 100 mV.
     - critical
     - K at least 3 D + 2 at the slowest corner, chosen from the model's records, and a lock-time
       budget of 2.6 ms.
     - Built with K = 12. The model's records over K at every corner, lock_time from channel_lock,
       and sequencer_bench over every gear transition with the planted run_count_carry fault.
   * - P2
     - A bare integrator setting the ring's gain makes an undamped amplitude loop, because the
       envelope already integrates.
     - critical
     - A proportional-integral loop with its zero near a third of crossover, settled within 2% by
       0.75 ms.
     - Not in the product yet. The oscillator bench prints settle_ms (benches/measure.py
       settling_time, with tests). In the gm-C attempts a plain integrator start overshot twice,
       and the rectifier revision settles within 2% by 0.52 to 0.69 ms at the locked corners and the
       six crossings (doc/gm_c_oscillator.rst).
   * - P3
     - A ring swinging 213 mV differential switches its pairs fully, so f_d follows the amplitude
       and the notch leaves 2 f_d.
     - major
     - The ring at most about 25 mV single-ended and a ratio-set gain of about 4.5 to the dither,
       switched by the level pins.
     - Not in the product yet. The gm-C attempts held the ring near 20 mV single-ended with a
       capacitive gain stage of about 5, and f_d moved under 1% between levels at tt
       (doc/gm_c_oscillator.rst).
   * - P4
     - Every block drawn finger by finger takes a closed loop to about 734 devices and the run to
       200 to 225 CPU minutes.
     - major
     - Merged fingers with mult restored in the simulated netlists, or fewer, wider fingers, and the
       paired CPU ratio measured after each drawn block.
     - Not built yet. The paired CPU ratio in each drawing step (``make paired-cpu``).
   * - P5
     - The comparator's two 15 MOhm poly loads alone take about 32,600 um2, over the 30,000 first
       planned for the whole comparator.
     - minor
     - A comparator budget of 45,000 um2 and 0.12 mm2 for the channel with its routing and the
       sequencer.
     - Not built yet. The area rows.
