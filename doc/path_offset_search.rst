Path offset search
==================

The path offset bench finds the metric first-harmonic amplitude, in phase with ref, at which the
comparator's registered decision flips, with the multiplier, the lowpass and the auto-zeroed
comparator (extracted) together. The row path_offset judges 20 fixed-seed mismatch samples at tt,
mean plus or minus 3 sigma, within 1.5 mV.

Up to revision a451114 the bench ramped the tone from -1.75 mV to +1.75 mV and back at
1.25 mV/ms and took the mean of the first flip on each ramp, 6.6 ms of transient a sample. It now
finds the same flip by successive approximation in one transient of 3.4 to 4.7 ms.

Two trips
---------

The decisions taken while ref is high and while ref is low do not flip at the same amplitude. The
chopped offsets of the multiplier reach the lowpass output as ripple at f_d, and the strobe, at
twice f_d, samples that ripple with opposite signs in the two halves of the reference period. In
the ramp runs of samples 1 to 6 at tt the decisions alternated 1010 over up to 0.75 mV of tone on
eleven of the twelve ramps. The first flip of the rising ramp came from one half and that of the
falling ramp from the other, so the ramp's figure was already the mean of the two trips, each moved
by the path's delay, which cancels between the ramps.

The search keeps both trips apart and prints them as trip_ref_high_mv and trip_ref_low_mv. The
offset is their mean (offset_mv). In the six samples below the two trips lay up to 0.71 mV apart.

Method
------

- The first hold keeps the tone at 0 mV until 1.61 ms. The path's start-up from the supply ramp
  ends near 1.25 ms at tt and near 1.35 ms at ss_cold, where the multiplier's coupling nodes stop
  moving. A first hold that ended at 1.01 ms gave wrong first decisions in sample 1.
- Each half has its own bracket from -1.75 to +1.75 mV. A hold narrows every bracket that holds its
  amplitude, with the last two decisions of the hold, one from each half.
- The next hold sets the middle of the open bracket nearest the last amplitude, the lower one on a
  tie. While both halves agree they share every hold. After they split, one half is searched to
  its end and then the other, so that most jumps are small.
- A bracket is closed after six halvings, at 0.055 mV. Each trip is the middle of its bracket,
  within 0.027 mV of the flip that its decisions bound, and so is the offset. Two brackets take at
  most 11 holds.
- benches/measure.py (search) replays every hold from the trace and writes the next amplitude and
  the end of its hold. The deck stops at that time, alters Vamp and resumes. Vamp reaches the tone
  sources through a 5 us RC.

The hold after a jump of the tone amplitude:

.. list-table::
   :header-rows: 1

   * - Jump (mV)
     - Hold (us)
   * - 0.6 and above
     - 400
   * - 0.3 to 0.6
     - 350
   * - 0.15 to 0.3
     - 300
   * - below 0.15
     - 250

We read only the last strobe period of a hold. Earlier decisions of the same half would need 100 us
more of hold each, and near a trip they go either way (see Decision noise), so a vote would buy
little. Two decisions of one half in a hold would also leave a tie to settle.

Checks
------

Each of these fails the run with its own message and prints no figure:

- a half whose decisions never flip within plus or minus 1.75 mV;
- a decision that contradicts its own half's bracket by more than 0.25 mV;
- a hold whose amplitude differs from the one the search set by more than 5 uV, or moves within its
  last strobe period;
- a hold without two strobe pulses before its end, or whose last two decisions were taken at the
  same level of ref;
- a trace that ends before the first hold, or a search that has not ended after 24 holds.

The ramp's measurement did not catch a half that tripped beyond the span. That half decides the
same way from the start of a ramp, the two halves then alternate from the first decision, and the
first flip was taken at the ramp's start.

Settling
--------

We measured the step response on scratch copies of the deck netlist of samples 1 and 2 (tt, the
comparator removed so that its kickback does not hide the residue, reltol 1e-4), with jumps of
1.75, 0.875, 0.2 and 0.1 mV. The path still holds 6 to 9% of a jump 230 us after it. Scaled to the
largest jump of each row of the table, the residue at the two decisions read was at most 44 uV of
tone, about the noise of that measurement. After a 1.75 mV jump, a 300 us hold leaves up to 116 uV
at the earlier decision and a 250 us hold up to 0.40 mV.

Then we ran the committed deck with the longest hold set to 250, 300, 400 and 500 us (the shorter
holds 50, 100 and 150 us less), ``signoff sim signoff/drawtune.toml path_offset --corner tt
--samples 6 --at hold=250u,300u,400u,500u``, comparator extracted. Offsets in mV:

.. list-table::
   :header-rows: 1

   * - Sample
     - 250 us
     - 300 us
     - 400 us
     - 500 us
   * - 1
     - -0.137
     - -0.137
     - -0.137
     - -0.082
   * - 2
     - -0.328
     - -0.355
     - -0.273
     - -0.328
   * - 3
     - -0.137
     - -0.109
     - -0.109
     - -0.109
   * - 4
     - 0.109
     - 0.082
     - 0.109
     - 0.055
   * - 5
     - -0.082
     - -0.082
     - -0.109
     - -0.055
   * - 6
     - -0.410
     - -0.383
     - -0.410
     - -0.465

The figures move by one or two bracket widths either way, with no trend, even at 250 us. A short
hold only matters when a trip lies within the residue of the amplitude held, which these six
samples did not meet. We chose 400 us from the step response, so that the residue stays at the
noise for any trip.

Decision noise
--------------

Scratch decks of samples 1 to 3 held the tone in 0.05 mV steps for 0.5 ms each (tt, comparator
extracted). Near each trip, the decisions of one half went either way from one strobe to the next.
In sample 2, ref high gave 1 in one decision of five at -0.75 and -0.70 mV, none at -0.65 mV, two
at -0.60 mV and four at -0.55 mV. The lowpass output moved by about 1 mV from one reference period
to the next, which is about 0.07 mV of tone. The same staircase with reltol 1e-4 gave a clean trip
between -0.80 and -0.75 mV, about 0.2 mV below the middle of the noisy trip at the default reltol,
at 2.4 times the CPU time. The bench keeps the default reltol, as the ramp did, so a single
sample's figure carries about plus or minus 0.07 mV of numerical noise with either method.

Validation
----------

Both methods on the same six samples at tt, comparator extracted. The ramp is the deck of revision
a451114 (``signoff sim signoff/drawtune.toml path_offset --corner tt --samples 6`` on that
revision). The search is the deck of 7d66c6b (the same command). The 1.99 us columns are scratch
copies of each deck with the time step ceiling at 1.99 us instead of 2 us, which changes nothing
but the numerical noise. Offsets in mV:

.. list-table::
   :header-rows: 1

   * - Sample
     - Ramp
     - Ramp, 1.99 us
     - Search
     - Search, 1.99 us
   * - 1
     - -0.031
     - -0.031
     - -0.137
     - -0.027
   * - 2
     - -0.344
     - -0.281
     - -0.273
     - -0.246
   * - 3
     - -0.156
     - -0.094
     - -0.109
     - -0.109
   * - 4
     - 0.031
     - 0.031
     - 0.109
     - 0.082
   * - 5
     - -0.031
     - -0.031
     - -0.109
     - 0.000
   * - 6
     - -0.344
     - -0.406
     - -0.410
     - -0.492

The search differs from the ramp by -0.105 to +0.078 mV, -0.009 mV on average. The ramp moves by up
to 0.063 mV and the search by up to 0.109 mV with the time step ceiling alone. The differences are
therefore within the decision noise but not within the 0.031 mV step of the ramp's figure, and
neither method repeats itself within that step.

Over all 20 samples (``signoff sim signoff/drawtune.toml path_offset --corner tt --samples 20`` on
revision 7d66c6b, and the ramp deck of a451114 on the same seeds), the two methods differ by
-0.121 to +0.141 mV in 19 samples, 0.001 mV on average. In sample 18 the ramp gave -0.750 mV and
the search +0.082 mV. The ramp's rising trip there was taken at 1.0 ms, at -1.75 mV, from a
decision of the start-up (its decisions went 1, 0 at 1.00 and 1.05 ms, before the path had
settled), and its true first flip came at 2.25 ms. That sample set the row's figure:

.. list-table::
   :header-rows: 1

   * - 20 samples at tt
     - Mean (mV)
     - Sigma (mV)
     - Mean - 3 sigma (mV)
     - Mean + 3 sigma (mV)
   * - ramp (deck of a451114)
     - -0.089
     - 0.221
     - -0.753
     - 0.575
   * - search (deck of 7d66c6b)
     - -0.046
     - 0.171
     - -0.560
     - 0.467

The old and the new deck of each sample ran side by side, one thread each, from the run.sp that
signoff sim wrote (ngspice -b under /usr/bin/time, user plus system time). A sample took 35.0 to
53.2 s of CPU with the search (42.4 s on average) against 48.9 to 59.8 s with the ramp (52.9 s), a
ratio of 0.65 to 0.89 (0.80 on average). Eleven holds take 4.7 ms of transient and seven take
3.4 ms. About 3.8 s of a sample's CPU time is the eleven calls of measure.py, most of it starting
Python and numpy. Before measure.py limited OpenBLAS to one thread, each call cost about 1 s. The
two 20-sample runs above, one after the other with three runs at a time, took 877 s of CPU with
the search and 959 s with the ramp by /usr/bin/time. Since the host's speed moves such totals by
more than that, the side-by-side pairs give the ratio.

A deck that starts from the operating point at full supply, with no supply ramp, settled in about
0.4 ms and reached the same decisions at 0 mV in samples 1 to 3, so its first hold could end near
0.6 ms instead of 1.61 ms.
It needed gmin stepping at tt, and every other bench starts from the supply ramp, so we did not
adopt it.

A wrong decision
----------------

A wrong comparator decision, such as the one in Path offset bench saw wrong comparator decisions,
shows in the search as follows:

- In the half that is being searched, it closes that half's bracket against the amplitude of its
  hold, and every later decision of that half goes the same way. The trip moves toward that
  amplitude by at most half the bracket at that hold (0.875 mV at the first hold of a half,
  0.055 mV at the last). The run log lists every hold with its amplitude and both decisions, so
  such a hold stands out.
- In the other half it is checked against that half's bracket, and the run fails when it
  contradicts the bracket by more than 0.25 mV. The path gain puts 10 mV at the comparator input
  about 0.5 to 0.7 mV of tone away from a trip.
