Dither level switches off at ss_cold
====================================

With the gain capacitors returned to the follower of out3n, the first layout of the level switches
kept them between each segment and the follower. At ss_cold the dither at u was 58, 59 and 57 mV
at levels 0, 1 and 2, the same as level 3 (46 mV) plus a little, while tt was right.

Cause: the follower sits about 0.45 V above out3n, near 0.9 V. A 0.42 x 0.15 um nfet with its
source there and a 1.62 V gate has almost no gate drive left after the body effect, so the
segments hung on the switches' off resistance.

Fix: the switches sit between minus and each segment's top plate, where the voltage is the
ring's DC of about 0.43 V, and the bottom plates go to the follower. The signal on minus is the
ring's swing of about 20 mV, and no DC flows through a switch. Levels 0 to 3 then gave 99.6,
79.6, 63.5 and 46.7 mV at ss_cold (oscillator bench, schematic).
