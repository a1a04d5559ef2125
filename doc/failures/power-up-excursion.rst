u rose to the rail at power-up
==============================

In the closed-loop runs at tt, u rose to about 1.65 V for some 50 us at the end of the supply
ramp, on both start sides, before it came back to vpreset. Every power-up drove the actuator
towards the rail. The oscillator bench, which ramps the supply with the charge pump and the buffer
in place, showed the same at tt: u reached 1.47 V at 20 us while hold was still at 0.29 V, 819 mV
above vpreset (schematic).

Cause: the buffer's nfet bias line bias_n is charged by a single 10 nA copy of the reference and
carries about 100 um2 of gate (the tail and the 21 sink fingers), so it reaches its level some
30 us after the supply. Until then the tail and the output sink are off. With no current in the
input stage the load mirror is off too, so nothing holds the gate of the output pfet. Its gate
stayed near ground while its source rose with vdd, and it charged the 10 pF load towards the
supply. Once bias_n came up, the 210 nA sink took about 50 us to pull u back down. Coupling
through Cc or the charge pump onto hold was not the cause, because hold rose slowly towards vpreset
through the preset path throughout.

Fix: a start-up branch in the buffer. An nfet finger on bias_n against a 1 nA pfet finger gives a
node that stays high until bias_n carries about a tenth of its current, and a 50 fF capacitor to vdd
lifts it with the ramp. While it is high, a long nfet pulls the load mirror down, so the load pulls
the output pfet's gate to vdd and the output stays off. The branch costs 1 nA.

The oscillator bench at each corner (schematic) gives this peak of u above vpreset before release:

=======  =========================
Corner   Peak above vpreset
=======  =========================
tt       145 mV (819 mV before)
ss_cold  174 mV
ff_hot   98 mV
=======  =========================

The remaining peak is the dither and the settling of hold after the ring starts, at 125 to 175 us.
u now stays under 0.55 V during the ramp and the first 60 us. The buffer's phase margin at tt
stayed at 75.4 degrees. The closed-loop benches were not rerun with the fix.
