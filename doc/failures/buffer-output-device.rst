Buffer lost its loop gain at ff_hot
===================================

A W = 32 um, L = 0.5 um lvt output pfet needed almost no gate drive at ff and 70 C. The first stage
output sat 26 mV below the supply, the loop gain fell to 25 dB and u was 34 mV off hold.

Fix: a W = 12 um, L = 1 um output device at gm/ID near 18, with a series resistor in the Miller path
for phase margin.
