Ring stayed off after the start-up burst at ss, 0 C, 1.62 V
===========================================================

At the crossing ss_cold_rc_high the ring burst to about 35 mV near 0.25 ms, trim rose to 0.75 V, and
the ring was off from 0.35 ms until after 1 ms, so the oscillator bench found no dither to measure.

Cause: with the ring off, the rectifier should pull trim down by about 1.2 nA. Instead trim sat 0.15
V above the integrator node, so the rectifier was pushing about 4 nA up with no swing at all. The
outputs' common mode was 6 to 11 mV above ring_cm. ring_cm follows the outputs through the timing
capacitors, and only through the 16 MOhm of the poly tap for the share set by its capacitance to
ground (the strips' own capacitance, the cm-side gates and 0.4 pF to vdd, an estimated 2.3 pF in
all). It therefore lags by that capacitance times 16 MOhm times the slew of the common mode, and the
common mode moves whenever trim moves, because the followers change the diode current. The rectifier
reads each mV of lag as about 16% of swing, so the lag held trim up while it fell and the ring could
not restart.

Tried first, in copies of the oscillator bench's deck with sel0 and preset held to 1.21 ms (figures
from benches/measure.py, schematic):

- A larger gate to vss on the mirror's gate (8 x 10 and 12 x 10 um) did not start the crossing,
  and 12 x 20 um stopped the ring at tt, ff_hot and four crossings.
- The rectifier turned over (pfet groups into an nfet mirror, no cascodes) balanced at 44 mV with
  seven devices against six and at 5 mV with six against six, so its balance was even steeper in
  the count than the nfet rectifier's, and its mirror started off, which drove trim to 0.9 V.

Fix:

- The tap strips at half the length (49 MOhm) and the 0.4 pF to vdd removed, which cuts the lag by
  an estimated factor of four.
- 4 nA instead of 3 nA in each cross pair's tail, so the extra tap conductance does not pull trim
  down to 0.50 V at tt, where the followers' current and the loop's gain were too low and the
  settling took 0.8 to 1 ms.
- The zero resistor at 24 MOhm with 1.8 pF. 30 MOhm with 1.5 pF settled within 0.70 ms at every
  corner and crossing, but took 0.84 ms at ff_hot once the rectifier's groups were doubled.
