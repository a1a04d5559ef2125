Amplitude reference of the oscillator
=====================================

This note concerns the gm-C ring that is kept on branches osc-gmc, loop, path and gmc2 and is not
yet in the product (doc/gm_c_oscillator.rst).

The amplitude loop holds the ring where its six outputs, taken through exp(v/nUT) by the
rectifier's lvt nfets, balance seven equal devices at ring_cm against six, and the gain stage's
capacitor ratio lifts that swing to the dither. The balance itself is a ratio of device counts,
so in principle it scales with nUT, a PTAT term. Before choosing it we measured the candidate
terms over the corners and temperatures, and then the dither of the whole loop.

Candidate terms
---------------

Gate voltages of diode-connected devices at 1 nA, 1 x 8 um, from one deck at each point (tt at
1.8 V with nominal poly and MIM, ss at 1.62 V with both low, ff at 1.98 V with both high). All
values in mV.

====== ====== ================== ================== ====================
Corner Temp   nfet std - lvt     pfet std - lvt     nfet std, 8x density
====== ====== ================== ================== ====================
tt     0 C    99.4               498.5              81.0
tt     27 C   95.9               493.4              88.0
tt     70 C   90.3               486.0              99.4
ss     0 C    97.0               421.7              81.3
ss     27 C   93.6               416.1              88.3
ss     70 C   88.1               408.0              99.8
ff     0 C    101.9              575.1              80.7
ff     27 C   98.3               570.4              87.7
ff     70 C   92.4               563.3              99.1
====== ====== ================== ================== ====================

- The nfet flavour difference is flat within +-3% over the process corners and falls 0.21%/K,
  about two thirds of the PTAT term's +0.33%/K with the opposite sign.
- The pfet flavour difference spreads by +-16% over the corners and was dropped.
- The PTAT term (nUT ln 8) moves +13% from 27 to 70 C at every corner.

A mixture of the nfet flavour difference against the PTAT term would be flat to first order, but
the rectifier's balance lies at only 4 to 5 mV of gate voltage, some twenty times below the
flavour difference, and no way of scaling it down without resistors was found within the
schedule. The rectifier therefore uses the count ratio alone.

Dither of the loop
------------------

Dither at u with sel0 and preset held, mean of the first harmonic from 1.3 to 1.8 ms after the
ramp, from copies of the oscillator bench's deck (schematic), in mV. Ring is the first harmonic
of out3p, and level 3 the dither with level3 asserted:

========= ======= ======= ========
Corner    Ring    Dither  Level 3
========= ======= ======= ========
tt        20.6    96.4    46.5
ss_cold   21.4    99.7    46.8
ff_hot    20.2    94.3    46.1
========= ======= ======= ========

The dither spreads by 5.5% over the three corners, less than the PTAT term alone would give; we
did not separate the causes. At tt alone, the oscillator bench gives 90.4, 95.6 and 103.8 mV at
0, 27 and 70 C with preset asserted (95.5, 100.9 and 109.3 mV released), +8.6% from 27 to 70 C
against the PTAT term's +13%. The crossed corners were not run.

The count ratio carries the rectifier's offset straight into the swing. The balance lies at 4 to
5 mV of gate voltage, while the kit's threshold mismatch of the rectifier's groups and its mirror
comes to about 0.7 mV (sigma, from the kit's mismatch coefficients). With the changes below, the
20 mismatch samples at tt (``signoff sim signoff/drawtune.toml oscillator_mm --corner tt
--samples 20``, schematic) give a dither at u from 82.6 to 108.7 mV with preset asserted, sigma
7.7 mV, and four samples fall under 88 mV. This is the largest miss of the block.

After the supply and start fixes
--------------------------------

The rectifier's mirror now has a cascode on its output, the poly tap is half as long, and the
rectifier's groups have twice the fingers (see the notes on the dither following the supply, on
the ring staying off after the start-up burst, and on the dither spread over the mismatch
samples). The oscillator bench (``signoff sim signoff/drawtune.toml oscillator --corner C``, and
``signoff sim tools/crossings.toml oscillator --corner C --at level=0`` at the crossings,
schematic) gives at the default level:

================= ======= ======= ========= ===========
Corner            Dither  f_d     Settling  Start-up
================= ======= ======= ========= ===========
tt                97.0    9.65    0.570     0.40
ss_cold           93.2    10.45   0.694     0.41
ff_hot            102.6   8.62    0.667     0.46
ss_cold_rc_high   91.9    8.90    0.646     0.50
ss_cold_vdd_high  93.6    10.15   0.518     0.39
ff_hot_vdd_low    102.4   9.73    0.668     0.37
ff_hot_rc_low     102.8   10.24   0.513     0.40
tt_cold           91.0    9.90    0.581     0.42
tt_hot            106.4   9.10    0.550     0.38
================= ======= ======= ========= ===========

Dither in mV, f_d in kHz, settling and start-up in ms. The supply no longer moves the dither by
more than 0.5%, and the spread over corners and crossings is set by temperature, +17% from 0 to
70 C at tt.
