Start-up clamp let go early after a supply dip
==============================================

The charge pump's start-up clamp ties hold to vpreset through a transmission gate from the start
of the supply ramp until its timer, a 0.7 pF MIM capacitor charged by one 1 nA reference finger
(XMtimer), passes the threshold of the nfet that drives early. On a first power-up it lets go
0.34 ms after the start of the ramp at tt and ss_cold and 0.38 ms at ff_hot, after the ring's
follower has stepped up and well before the sequencer releases preset at 0.8975 ms.

What failed
-----------

We powered the oscillator, the charge pump and the buffer for 1 ms, took the supply and the
reference current to zero for 10 ms with preset held, and powered them again. On the return the
timer still held 257 mV at tt and 344 mV at ss_cold, so the clamp let go 0.17 and 0.13 ms after the
second ramp began instead of about 0.34 ms. u then peaked 303 and 349 mV above vpreset before
preset was released, over the 300 mV that power_up_excursion allows. At ff_hot the
timer kept 115 mV and u peaked 145 mV above vpreset.

Cause
-----

When the supply falls, the timer discharges into vdd through the drain junction of XMtimer, whose
well is on vdd. That junction took the timer from 1.40 V to 0.49 V within 20 us at tt, but its
current falls by a decade for every 60 mV or so, and the timer still held 0.40 V after 0.2 ms,
0.32 V after 2 ms and 0.26 V after 10 ms (power_cycle before the fix, with the timer printed at
those times in a scratch copy). Reset cannot re-arm the timer, because it reaches the charge pump
only as preset, and preset stays high for 16 decisions after reset, long after the clamp has to
let go.

Fix
---

An lvt pfet, XMrearm, is placed from timer to vss with its gate and its well on vdd::

                  vdd
                   |
       ibias ---o| XMtimer, one 1 nA finger
                   |
                   +---------------+------> gate of XMearly_n
                   |               |
     vdd ------o| XMrearm         === XCtimer, 0.7 pF
     (well vdd)    | lvt 2/0.35    |
                   |               |
                  vss             vss

While the supply is up its gate is at or above the timer, so it is off and takes nothing from the
1 nA finger. During the clamp interval the timer is under 0.5 V, which puts the gate more than a
volt beyond turn-off. Once vdd falls a threshold below the timer it conducts and empties it. Under
a threshold it keeps conducting in weak inversion, helped by the small forward bias of its well at
the low supply.

The device type and size come from a scratch DC check of the kit's devices with gate and well at 0 V and
the source at 0.1 V, and from the power-cycle testbench at ss_cold, where weak inversion is slowest:

- A standard pfet of 2 x 0.15 um passes 1.0 pA at ss, 0 C (70 pA at tt). The lvt pfet of
  2 x 0.35 um passes 270 pA (15.7 nA at tt), so the standard device was not used.
- After 10 ms off at ss_cold, an lvt pfet of 0.42 um width left 20.8 mV on the timer, 1 um left
  14.6 mV and 2 um left 1.8 mV.
- With gate and well at vdd and the source anywhere from 0.05 to 1 V, the same check found no
  channel current above the simulator's gmin, which is about 1 pA per volt.

A dip that stops short of zero was not simulated. The new device conducts only while vdd is
about a threshold or more below the timer, so such a dip may leave the clamp released.

Results
-------

The charge pump and the other blocks come from their schematics. Only the power bench holds the
comparator, which it takes from its extracted layout as every bench does. Each bench was run one
corner at a time with ``signoff sim signoff/drawtune.toml BENCH --corner CORNER``.

The new testbench power_cycle repeats the failing case: supply and reference ramp in 10 us, on for
1 ms, off for 10 ms with preset held, on again, and the run stops where preset is released
0.8975 ms after the second ramp began. It prints the peak of u above vpreset from the return to
the release (project row power_cycle_excursion, at most 300 mV at every corner), the timer voltage
at the return and the time at which the clamp lets go, both for information.

=======  =======  ===================  ================  ==============
Corner   Timer    Peak above vpreset   Timer at return   Clamp lets go
=======  =======  ===================  ================  ==============
tt       before   303.3 mV             257.4 mV          0.170 ms
ss_cold  before   349.1 mV             343.9 mV          0.129 ms
ff_hot   before   145.1 mV             115.0 mV          0.284 ms
tt       re-arm   152.5 mV             under 0.1 mV      0.347 ms
ss_cold  re-arm   105.7 mV             1.8 mV            0.345 ms
ff_hot   re-arm   102.1 mV             under 0.1 mV      0.388 ms
=======  =======  ===================  ================  ==============

Shorter dips empty the timer less. In two runs at ss_cold with only the off time edited in a
scratch copy of the deck, 0.1 ms off left 88.7 mV (clamp after 0.289 ms, peak 131.7 mV) and 1 ms
off left 33.4 mV (0.325 ms, 166.5 mV).

On a first power-up the fix moves the clamp's release earlier by 1.6 to 2.3 us, under 1%, as
measured by power_up at vpreset = 0.65 V:

=======  ===========  ===========
Corner   Before       After
=======  ===========  ===========
tt       0.3427 ms    0.3411 ms
ss_cold  0.3428 ms    0.3411 ms
ff_hot   0.3835 ms    0.3813 ms
=======  ===========  ===========

Every other row on these blocks still holds after the fix:

- oscillator at tt, ss_cold and ff_hot: frequency 9.384, 12.502 and 7.210 kHz, start-up 0.363,
  0.318 and 0.446 ms, dither at u 108.6, 107.9 and 106.7 mV, second harmonic 1.52, 1.64 and
  1.46%, worst reference phase error 13.3, 14.3 and 13.7 degrees.
- power_up_excursion on power_up, worst of the three vpreset settings: 171.9 mV at tt, 151.6 mV
  at ss_cold and 143.0 mV at ff_hot.
- buffer_stability: 75.4, 69.3 and 81.4 degrees, unchanged.
- power at tt: 1.919 uW (``signoff sim signoff/drawtune.toml power --corner tt``).

Cost
----

One power_cycle run took 17 to 24 s of CPU at tt over three runs (user and system by
/usr/bin/time, each next to two other runs). ngspice keeps one step cap for the whole transient,
so the 10 ms off interval also runs at 2 us steps and takes about 11 s of that. Lifting the cap
while the supply is off would need two transients with every node's state carried between them,
which we did not attempt.

The three power_up runs of a corner took 15 to 17 s together. The same three settings on the
oscillator deck would have rerun it whole, four runs at each corner with the default one, which
took 118 s at tt against 31 s for one run.

The oscillator deck did not change. At tt it took 27.8 s of CPU before the fix and 32.5 s after,
side by side, with 7% more Newton iterations. In the same deck a 1 fF capacitor on the timer,
without the new device, raised the iterations by 9%, so the difference comes from another step
sequence and not from the new device.
