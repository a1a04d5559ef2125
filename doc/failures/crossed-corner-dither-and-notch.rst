Dither and notch short at ff, 70 C with the poly and MIM low
============================================================

At the crossed corners ff, 70 C, res and cap low (1.62 and 1.98 V) the dither at u was 85.9 and
86.9 mV, under the project's 88 mV, and at 1.62 V one lpf_tune code kept only 39.5 dB at 2 f_d
(make crossings on a957225).

Cause: half of each ring tail follows the poly through Rsense, and the other half is fixed, so at
low poly the swing falls by about as much as the fixed half's share. The lowpass follows its bias
and the MIM, while the dither follows the poly and the MIM, so 2 f_d moves against the notch. With
the poly low the dither is fast, and 2 f_d had passed the notch into its rebound.

Fix: Rsense went from 70 to 64 MOhm, so a larger share of each tail follows the poly. The dither
rose by about 6% at every corner (108.6 mV at tt) and to 90.7 and 91.8 mV at the two crossings.
The floating capacitors went from 3.3 to 3.0 um, which raises the notch by about a tenth. The worst
tune code over the locked and crossed corners went from 39.4 dB to 42.2 dB, now at ff_hot, where
the slow dither puts 2 f_d below the notch (46.4 dB before). Both were found with the oscillator
and lowpass_tune benches at those corners and then run with make crossings.
