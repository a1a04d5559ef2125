Plant built on junction diodes did not converge
===============================================

The first plant used the kit's pd2nw and pw2nd junction diodes as soft clamps at a few tens of nA.
A DC sweep at tt reported a singular matrix at the clamped node, and where it converged the node sat
at a tenth of its expected voltage with current leaving the circuit through no element. A diode
reverse biased by 0.19 V showed 54 nA and 30 uS.

Cause: the diode models carry a series resistance scaled by area that is tiny next to the
megohm nodes of the plant, and they misbehave at nA currents in ngspice.

Fix: the plant clamps are diode-connected kit transistors (an nfet for the rising branch and a pfet
in its own well for the falling branch) in weak inversion, which give the exponential knee the architecture
wanted and converge at every point.
