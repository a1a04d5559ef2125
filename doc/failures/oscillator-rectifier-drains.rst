Amplitude loop settled at half the swing
========================================

This note concerns the gm-C ring that is kept on branches osc-gmc, loop, path and gmc2 and is not
yet in the product (doc/gm_c_oscillator.rst).

With the rectifier's six ring-side nfets against seven at ring_cm, the loop held the ring at about
13 mV single-ended instead of the 26 mV that the 7 to 6 ratio gives with ideal sources. A bench of
the rectifier alone, fed with six phases of a sine, agreed once its trim node sat where the loop
puts it.

Cause: the ring side drained into the pfet mirror's diode (about 0.9 V at tt) and the ring_cm
side into trim (about 0.53 V). At L = 8 um the lvt nfets carry about 10% more current per width
at the higher drain voltage, which ate most of the 17% that sets the swing. The difference follows
vdd and the corner (0.07 V at ss_cold, 0.73 V at ff_hot), so the swing would have spread by
about 25%.

Fix: an nfet cascode on each side, both gates on one bias, so the two drains sit at the same
voltage at every corner. The ratio is set by device count (seven against six of the same size)
and not by width, because the narrow lvt devices did not scale with width either (W = 4.6 against
4.0 gave 1.055 in current).
