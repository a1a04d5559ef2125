Dither amplitude followed the poly corner
=========================================

The first ring swung 49 mV at hold at ss_cold and 78 mV at ff_hot.

Cause: the swing is the tail current times the load resistance. The tail came from the fixed
reference while the xhigh poly load spreads by 15% over corners, and the pairs did not steer the whole
tail.

Fix: wider pairs for a stage gain near 4, and half of each tail made of an lvt diode voltage divided
by a resistor of the same poly. The VGS falls where the poly rises, so the swing is flat within a few
percent over corners.
