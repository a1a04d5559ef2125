u rose to the rail at power-up
==============================

In the closed-loop runs at tt, u rose to about 1.65 V for some 50 us at the end of the supply
ramp, on both start sides, before it came back to vpreset. Every power-up drove the actuator
towards the rail. The oscillator bench, which ramps the supply with the charge pump and the buffer
in place, showed the same at tt: u reached 1.47 V at 20 us, 819 mV above vpreset (schematic). Two
causes were found, one after the other.

Cause 1, the buffer. Its nfet bias line bias_n is charged by a single 10 nA copy of the reference
and carries about 100 um2 of gate (the tail and the 21 sink fingers), so it reaches its level some
30 us after the supply. Until then the tail and the output sink are off. With no current in the
input stage the load mirror is off too, so nothing holds the gate of the output pfet. Its gate
stayed low while its source rose with vdd, and it charged the 10 pF load towards the supply. Once
bias_n came up, the 210 nA sink took about 50 us to pull u back down.

Cause 2, the dither coupling. With the buffer fixed, the channel bench at tt still put u 366 mV above
vpreset at 94 us on the lower start side. The ring's follower output (drive) rises from about 0.2 V
to 0.85 V when the oscillator's bias line comes up, 60 to 90 us after the supply. Cc passes 0.68 of
that step onto hold, and the 20 MOhm preset path takes about 0.1 ms to bleed it. The oscillator
bench had hidden this because it started every node at 0 V, with hold still charging towards
vpreset when the step came. It now starts from the operating point at 0 V supply, as the channel
benches do, and gave 361 mV there.

Fixes:

- Buffer. An nfet finger on bias_n against a 1 nA pfet finger gives a node that stays high until
  bias_n carries about a tenth of its current, and 50 fF to vdd lifts it with the ramp. While it is
  high, a long nfet pulls the load mirror down, so the load pulls the output pfet's gate to vdd and
  the output stays off. It costs 1 nA.
- Charge pump. A transmission gate ties hold straight to vpreset from the start of the ramp until a
  0.7 pF timer, charged by one 1 nA finger, passes an nfet threshold. It lets go at about 0.33 ms at
  tt and 0.42 to 0.44 ms at ss_cold and ff_hot, after the follower's step and well before the
  dither period in which J1 is read. It costs 1 nA. The dither at hold starts only when it lets go,
  so the oscillator's start-up figure now reads 0.33 to 0.44 ms instead of 0.11 to 0.15 ms.
  After a supply dip the timer kept its charge and the clamp let go early. The timer is now
  emptied while the supply is low, and the power_cycle testbench covers the case (see Start-up
  clamp let go early after a supply dip).

The oscillator bench with both fixes (schematic) gives this peak of u above vpreset from the start of
the ramp to the release of preset, dither included:

=======  =====================
Corner   Peak above vpreset
=======  =====================
tt       100 mV
ss_cold  115 mV
ff_hot   71 mV
=======  =====================

In channel_lock at tt with both fixes (schematic), u peaked 103 mV above vpreset before release on
the lower start side and 71 mV on the upper side, and the loop locked within 8.5 and 10.3 mV. The
buffer's phase margin at tt stayed at 75.4 degrees (69.3 at ss_cold), and the power at tt was
1.46 uW with the buffer fix alone.

The project row power_up_excursion now runs on a short testbench of its own, power_up, with the
same circuit and supply ramp as the oscillator bench. It stops where the sequencer releases preset
(0.8975 ms after the start of the ramp) and runs at vpreset of 0.65, 0.9 and 1.15 V at every
corner, so the three settings do not rerun the whole oscillator deck. The oscillator bench still
prints its own figure at 0.65 V, which no row reads. With the timer re-arm in place, power_up gives
(schematic, ``signoff sim signoff/drawtune.toml power_up --corner tt``, then ss_cold and ff_hot):

=======  =============  =============  ==============
Corner   vpreset 0.65   vpreset 0.9    vpreset 1.15
=======  =============  =============  ==============
tt       132.1 mV       117.1 mV       171.9 mV
ss_cold  151.6 mV       145.2 mV       104.2 mV
ff_hot   101.4 mV       108.0 mV       143.0 mV
=======  =============  =============  ==============
