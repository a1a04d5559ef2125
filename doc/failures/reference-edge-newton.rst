Reference edges cost most of a closed loop's CPU time
====================================================

A 5 ms closed loop at tt cost about 190 s of CPU, and neither looser tolerances nor other
integration settings moved it by more than a few percent.

What failed
-----------

We counted ngspice's Newton iterations over 5 us windows of a 1.5 ms closed loop at tt (the
channel deck of revision a451114, stopped at successive times, rusage after each). Between events
the loop took about 10 iterations every 5 us. Each of the four slot edges of a decision took 100
to 140, and each edge of the squared reference took 580 to 950. The two reference edges of every
dither period held about 60% of the iterations. Stepping one point at a time across a reference
edge showed where they went: the point of the edge took 90 and then 210 iterations, which is one
or two Newton solves that failed, each allowed 100 iterations before ngspice cuts the step by 8.
Since the cost follows the iterations, fewer time points alone did not help (a digital clock cut
the points by a quarter at the same iterations).

Cause
-----

Far from the optimum the gradient path is driven many times past its linear range. With J1 =
50 mV the multiplier's pair swings about 30 nA into the lowpass's first node, while the gyrator
behind that node runs on 2.1 nA tails, so the node runs to its limits: the multiplier's outputs
stood 0.7 to 0.8 V apart from the preset interval on. At every reference edge the quad then moves
each pair drain from one output to the other, a step of that size on a 5 fF node behind a weakly
conducting pfet switch, inside one time step of up to 2 us, since the squarer flips between two
points. In a copy of the multiplier and lowpass driven by a fast reference without breakpoints,
a 50 MOhm resistor across the outputs brought the iterations down to those of a reference with
source breakpoints, and so did holding the quad still.

Fix
---

A pair of lvt nfets across the multiplier's outputs (XCLP, XCLN, 4 x 10/0.35 um each) conducts
once the outputs part by about 0.35 V. Their bodies sit at vss, so at the outputs' level their
threshold is raised and, for small signals, they lower the path gain by 1.4% at ff, 70 C and by
under 0.1% at tt and at ss, 0 C (AC from the pair's gates to the lowpass output, reference held
high). dither_purity and lowpass_tune_purity are AC figures and did not fall (50.2 and 42.8 dB at
ff_hot, against 49.6 and 42.2 dB before).

On the 1.5 ms closed loop the clamp cut the iterations by 28%. Gear integration, which no longer
lets the femtofarad nodes ring after every edge, cut another 8%, and a reference edge then took
200 to 360 iterations. One side of channel_lock at tt then ran at 0.79 of the CPU time of
a451114's deck side by side, and at 0.74 with the digital clock as well (README, Run time).
