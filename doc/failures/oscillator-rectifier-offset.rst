Dither spread over the mismatch samples
=======================================

oscillator_mm at tt gave a dither at u from 70.7 to 113.9 mV (sigma 11.5 mV), against 88 to
115 mV at every sample.

We split the spread by turning off the kit's mismatch on groups of devices (mult = 1e6 on those
instances). These runs are copies of the oscillator bench's deck with sel0 and preset held to
1.21 ms, with the kit's mismatch switch on and seeds 1 to 20, so their draws are not those of
oscillator_mm (schematic):

========================================= ===================
Mismatch left out                         Sigma of the dither
========================================= ===================
none                                      12.0 mV
ring devices and bias                     11.6 mV
rectifier mirror                          10.8 mV
rectifier groups                          7.2 mV
rectifier groups and mirror               3.0 mV
every MOS of the oscillator               0.6 mV
========================================= ===================

The rectifier's own groups and mirror carry most of the spread, as the settling note's offset
estimate said. What is left with both ideal, 3 mV, is already at the 3% we aimed for, so the
rectifier must get far better than a few times larger devices.

Tried, in the same copies:

- The mirror's supply fix (see the note on the dither following the supply) and the start fix
  (see the note on the ring staying off after the start-up burst) gave 9.0 mV.
- Two fingers a device on the ring side and fourteen at ring_cm gave 7.3 mV, with the ring's
  frequency lowered by the extra gate capacitance from 10.5 to 9.6 kHz at tt.
- The mirror as two fingers a side on top of that slowed the settling to 0.81 ms at ff_hot and
  1.2 ms at ss_cold_rc_high, so it was not kept.
- The ring side can take no more gate area without its capacitance moving f_d off the MIM
  capacitors, and more area at ring_cm adds to the lag of ring_cm.

The cell keeps the doubled groups. oscillator_mm at tt (``signoff sim signoff/drawtune.toml
oscillator_mm --corner tt --samples 20``, schematic) now gives 82.6 to 108.7 mV, sigma 7.7 mV,
with four samples under 88 mV.

Not fixed. The rectifier compares 20 mV of ring against nUT, so it balances at about 14% of its
current and 1 mV between its groups moves the dither by about 16%. Reaching 3% needs gain ahead
of the rectifier with offsets that cancel. We looked at translinear preamps (a pair into stacked
diodes) on paper: the pair's tanh compresses the swing, so the balance only grows to about 40%,
while the stacks need lvt pfets (about twice the threshold mismatch of the lvt nfet) because three
standard pfets do not fit under 1.62 V. No preamp was simulated.
