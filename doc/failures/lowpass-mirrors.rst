Narrow pfet mirrors did not scale with width
============================================

Mirror ratios such as W = 1 against W = 5 um at L = 8 um gave tail currents 3.5 times too high, and
tune steps under 2%. The charge pump saw the same effect (a first step of 10.8 mV).

Cause: narrow-width effects of the kit's pfet near W = 1 um.

Fix: whole unit devices with m, and series stacks of units for fractions.
