Comparator residual offset
==========================

The comparator stores the preamp's output offset on two MIM capacitors while its inputs are
shorted, so the preamp's own offset cancels. What is left after auto-zero is set by the parts that
act after the storage or that move charge onto it:

- the second stage and everything behind it (its input pair, its pfet mirror, the level stage and
  the latch), divided by the preamp gain at the second stage gates;
- unequal charge from the two clamp switches when az_clamp falls;
- the input switch that moves the gate of the positive input device from in_n to in_p.

The preamp gain from the input to the second stage gates was about 5.5, not 8, because the
storage capacitors divide against the gate and wiring capacitance of the second stage.

Shares in the first cut
-----------------------

Every figure is from the schematic, at tt, with comparator_offset over the 20 fixed-seed mismatch
samples (``signoff sim signoff/drawtune.toml comparator_offset --corner tt --samples 20``). To
take one group out, its devices got the kit's ``mult`` parameter at 10000 in a scratch copy of the
cell. That parameter enters only the mismatch terms of the kit models, so it removes the group's
mismatch and leaves its sizes, currents and charge untouched. Each copy was run on the same seeds.

.. list-table::
   :header-rows: 1

   * - Run
     - Residual sigma (mV)
   * - first cut as committed
     - 1.20
   * - every device after the storage capacitors without mismatch
     - 0.063
   * - clamp switches without mismatch
     - 1.21
   * - input switches without mismatch
     - 1.20
   * - second stage input pair alone without mismatch
     - 1.13

A probe run of the same bench with a 0.45 ms interval of zero input gave the step across the
storage nodes at the release of the clamp. Referred to the input it was 0.023 mV sigma.

So nearly all of the residual came from after the storage. The input pair of the second stage
(lvt nfet, 2/2 um) held about 0.4 mV of it. The rest came from the lvt pfet mirror (1.4/2 um),
whose threshold spread in the kit's mismatch model is about 2.5 times that of the lvt nfet. The
clamp and input switches each held well under 0.1 mV.

Fix
---

The devices that set the share were enlarged and every current kept:

- the second stage pair from 2/2 um to 4/4 um, drawn as four fingers each in common centroid;
- the mirror from 1.4/2 um to 5.6/8 um, 16 times the area;
- each storage capacitor from about 100 fF to about 200 fF (two 7 um units), to make up for the
  larger gate capacitance of the second stage.

The level stage pfet keeps 1.4/2 um, with the mirror's W/L, because its spread is divided by the
gain of the second stage. The supply current is unchanged, since only areas grew.

.. list-table::
   :header-rows: 1

   * - Run (schematic, tt)
     - First cut
     - After the fix
   * - comparator_offset, raw sigma, 20 samples (mV)
     - 2.61
     - 2.74
   * - comparator_offset, residual sigma, 20 samples (mV)
     - 1.20
     - 0.64
   * - preamp gain to the second stage gates, mean of 20 samples (probe run)
     - 5.5
     - 4.7

The larger gates lowered the gain to the second stage by about 15%, which is why the residual fell
by 1.9 and not by the 3 to 4 that the areas alone would give. Two more scratch runs on the fixed
cell, same bench and seeds, show where the rest sits: with the second stage pair and the mirror
free of mismatch the residual was 0.071 mV, and with the level stage devices free of it 0.63 mV.
The pair and the mirror still hold nearly all of it, and a larger mirror would slow the second
stage's nodes further.

The path offset at tt without mismatch (``signoff sim signoff/drawtune.toml path_offset --corner tt
--samples 0``, schematic) was -0.031 mV on the first cut and 0.0002 mV after the fix. Its 20-sample
row was not run here. The supply current was not simulated again, because every bias current and
W/L stayed as it was.

Drawn comparator
----------------

The layout changed the cell in four ways, each for a reason found on the extracted netlist:

- the loads are 0.4 um wide, because the kit extracts a 0.35 um res_high_po as its 0p35 model,
  which is nonlinear; l = 18105 um keeps 15.1 MOhm;
- each storage capacitor is two 8.5 um units (about 290 fF), against the drawn capacitance of the
  storage nodes;
- the second stage runs at 20 nA and the level stage pulls down with 15 nA, so the drawn stage
  decides within one slot at ff_hot; this adds about 10 nA to the supply current, and 20 nA
  while level is high (estimated from the bias currents, not simulated);
- the wire-estimate capacitors are gone, since the extraction gives the real ones.

The track bank also had to be drawn with care, because every kick that az or az_bar couples onto
in_p or in_n stays on the lowpass output until the opposite edge, right across the auto-zero. With
az_bar 2.5 fF closer to in_p than az, path_offset at tt without mismatch read -0.69 mV on an
earlier extraction. Wide contacts in the input switches and input tracks next to their rows
brought that difference to 0.12 fF, and the offset to the -0.12 mV below. The schematic gives
0.0003 mV, so the rest is probably still drawn coupling.

.. list-table::
   :header-rows: 1

   * - Run (tt)
     - Schematic
     - Extracted
   * - comparator_offset, raw sigma, 20 samples (mV)
     - 2.67
     - 2.97
   * - comparator_offset, residual sigma, 20 samples (mV)
     - 0.74
     - 1.10
   * - comparator_offset, residual mean, 20 samples (mV)
     - -0.10
     - -0.07
   * - path_offset without mismatch (mV)
     - 0.0003
     - -0.12
   * - path_offset, mean -3 sigma to mean +3 sigma, 20 samples (mV)
     - not run
     - -1.48 to 1.07

The schematic column is the cell as committed with its layout, run with ``--schematic``. The
extracted column uses the comparator's layout key in the channel configuration, so every bench
there now simulates the extraction. Part of the larger extracted residual is the lower gain into
the second stage, because the drawn storage nodes divide it further: a probe run of
comparator_offset without mismatch gave 3.7 from the input to the second stage gates on the
extraction, against 4.1 on the schematic. The rest is within what two sets of 20 draws can differ
by, since the drawn fingers take draws of their own.

The path_offset row holds on the extraction, but only just: its low end is 0.02 mV inside the
specification's 1.5 mV. The sample mean is -0.2 mV, most of it the drawn coupling of az and az_bar
onto the comparator inputs, so that coupling is the first thing to remove next.

Source impedance
----------------

In the channel the lowpass output drives the comparator from about 48 MOhm and 170 fF a side, a
time constant of 8 us. comparator_offset used to drive it from 200 kOhm and 1 pF and read its trips
at the comparator pins. The charge that the input switches move onto in_p and in_n at each
auto-zero edge then drained within a microsecond, and what was left was taken as part of the
input. The bench now feeds each side through 48 MOhm and 170 fF and reads its trips on the source
voltage ahead of them, so that charge counts in the residual.

A probe of the new bench at tt without mismatch shows the kicks on in_p against in_n. They are
about 2.6 mV when az rises, 0.6 mV when az_clamp falls and 0.9 mV when az falls, each decaying with
about 12 us, and about 0.8 mV is still there at the strobe. The trips also depend on the decision
before them. The up trip lies 1.2 mV below the down trip at tt and 4.6 mV below it at ff_hot. The
residual is the mean of the two.

We checked the ramps against the larger source impedance:

- Delay. The source adds about 15 us of delay, and the raw trips moved apart from 0.33 to 1.07 mV
  at tt. raw_mv less residual_mv, the preamp's own offset, stayed within 0.003 mV at the three
  corners, so the mean of the up and down ramps still cancels the delay.
- Span. With the old residual ramp of +-4 mV, the up trip at ff_hot fell on the first decision of
  the ramp (-3.8 mV), so the span cut it off. The residual ramp now spans +-8 mV in the same 1.6 ms
  each way, 0.5 mV a decision. Over 20 mismatch samples at tt the up trips lay between -5.1 and
  -0.1 mV.
- Resolution. A scratch run with the ramp at a quarter of the bench's rate (+-4 mV, 3.2 ms each
  way, 0.125 mV a decision) gave -2.57 mV at tt, against -2.54 mV from the bench.
- Run time. The old and the new deck run side by side at tt, one thread each, took 22.2 and 23.7 s
  of CPU. The new 20-sample run took 468 s of CPU.

Every figure below comes from the extracted comparator (its layout key in the channel
configuration), with the bias and the kit buffers from their schematics. The single corners were
run with ``signoff sim signoff/drawtune.toml comparator_offset --corner CORNER --samples 0`` and
the samples with ``signoff sim signoff/drawtune.toml comparator_offset --corner tt --samples 20``.

.. list-table::
   :header-rows: 1

   * - Run (extracted)
     - 200 kOhm and 1 pF, +-4 mV
     - 48 MOhm and 170 fF, +-8 mV
   * - raw_mv and residual_mv at tt (mV)
     - 0.195, 0.195
     - -2.541, -2.541
   * - raw_mv and residual_mv at ss_cold (mV)
     - 0.049, 0.049
     - -1.532, -1.532
   * - raw_mv and residual_mv at ff_hot (mV)
     - 0.704, 0.704
     - -4.812, -4.809
   * - raw sigma, 20 samples at tt (mV)
     - 2.87
     - 2.94
   * - residual sigma, 20 samples at tt (mV)
     - 1.00
     - 1.11
   * - residual mean, 20 samples at tt (mV)
     - not recorded
     - -2.76

In the old ff_hot run the down trip (1.18 mV) lay above the up trip (0.23 mV).

The model bench takes its comparator offset V_res from this bench. With the new bench, its lock
time error was 3.429% at tt and 6.466% at ff_hot (``signoff sim signoff/drawtune.toml model
--corner tt``, and ff_hot), the same as in the sign-off run of revision a5d29cb. Referred to the
metric's first harmonic through the path gain, -2.5 mV at the comparator is about 0.1 mV. The
path_offset bench, which drives the comparator from the lowpass itself, was not run again, because
this change touches only the comparator offset bench.
