Dither followed the supply
==========================

With the ring started everywhere, the dither at u was 99 mV at ss_cold (1.62 V) and 84 mV at
ss_cold_vdd_high (1.98 V), under the 88 mV of dither_amplitude, and 108 and 92 mV between
ff_hot_vdd_low and ff_hot_rc_low (copies of the oscillator bench's deck, schematic).

Cause: the rectifier's pfet mirror had its diode at its own gate voltage, about 1.0 V below vdd,
and its output device at vdd minus trim. The output device's drain voltage therefore followed the
supply, and the few per cent of current that this moves is a large part of the 14% at which the
rectifier balances. Lowering the cascode bias of the nfet side, so that the cm-side cascode no
longer ran at 30 mV across, changed nothing.

Fix: an lvt pfet cascode on the mirror's output, its gate on the mirror's gate, so the output
device's drain sits about one lvt gate voltage above the diode's at every supply. The ring_cm group
went from W = 3.91 to 3.72 um to bring the balance back to about 20 mV.
