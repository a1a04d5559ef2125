Path offset by block
====================

The path offset row judges the multiplier, the lowpass and the auto-zeroed comparator together,
referred to the metric's first harmonic. To see which block sets it, the path offset bench was run
with mismatch in one block at a time. The kit's transistor models scale their mismatch by the
global parameter MC_MM_SWITCH, and a subcircuit parameter of the same name overrides it for
everything inside. The bench holds the other blocks in wrappers that set it to 0 (benches/quiet.inc).

Shares before the fix
---------------------

Scratch runs of the path offset deck of revision 83875c6, schematic comparator, multiplier at
50 nA, tt, seeds 1 to 10, with MC_MM_SWITCH off for the whole deck and on in a wrapper around one
block. The offset resolution of the bench is 0.031 mV.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Mean (mV)
     - Sigma (mV)
     - Range (mV)
   * - multiplier alone
     - -0.031
     - 0.030
     - -0.094 to 0.032
   * - lowpass alone
     - -0.034
     - 0.346
     - -0.594 to 0.594

The multiplier's share is at the bench's resolution, because its pair, its quad and its loads are
all chopped. The lowpass held nearly the whole path offset (sigma near 0.34 mV in the 20-sample
path_offset run of the same revision, -1.02 mV at mean minus 3 sigma). Its first-cut figure in the
multiplier_offset bench, -0.81 mV at 3 sigma, had been read as the multiplier's, but that bench
carries the lowpass as its load. A scratch run with the lowpass's inductor-node loads at four times
their area left the lowpass's figures unchanged, so its pfet lvt pairs, whose threshold spread in
the kit is the largest, set it.

Fix
---

The lowpass's offset reaches J1 divided by the gain from J1 to the filter output, so the
multiplier's tail was doubled to 100 nA. multiplier_offset at tt printed a path gain of 21 to 23
against 12 to 13 before (20 samples, schematic), and its figure fell from -0.81 to -0.42 mV at
3 sigma. The cost is 50 nA of supply current.

The comparator's own residual after auto-zero is described in Comparator residual offset. Referred
to J1 through the gain of about 22, its 1.1 mV sigma (extracted) is about 0.05 mV.

Result
------

path_offset over 20 samples at tt with the comparator extracted, in the .ci/run of the final
revision, is given in the README's results. The target of 1.0 mV at 3 sigma (R6) is met there with
room for the extraction.

``make offset-breakdown`` runs the same three shares on the committed benches, 10 samples each
(seeds 1 to 10, tt, comparator extracted, multiplier at 100 nA). Its run on revision a957225 gave:

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - Mean (mV)
     - Sigma (mV)
     - Range (mV)
   * - multiplier alone
     - -0.078
     - 0.049
     - -0.156 to -0.031
   * - lowpass alone
     - -0.069
     - 0.167
     - -0.375 to 0.094
   * - comparator alone
     - -0.100
     - 0.069
     - -0.219 to 0.000

The lowpass still holds the largest share, now half of what it was with the multiplier at 50 nA.
The means near -0.07 to -0.10 mV in every row are the path's systematic offset without mismatch,
about three steps of the bench's resolution. In the 20-sample path_offset row of the .ci/run of
the same revision the whole path gave -0.775 mV at mean minus 3 sigma.
