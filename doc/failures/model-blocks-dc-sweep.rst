The model's block deck took six minutes for a plant sweep
=========================================================

The first block deck of the model bench swept the plant from 0.2 to 1.6 V in the same circuit as
the multiplier, lowpass and buffer. It ran for 6.5 minutes of CPU at tt, where the whole block
set was planned at well under a minute.

Cause: a DC sweep solves the whole circuit at every point, and every one of the 701 points needed
ngspice's dynamic gmin stepping to converge in the subthreshold lowpass.

Fix: the plant is swept on its own in model/plant.sp (0.3 to 1.5 V, which still spans u_opt plus
and minus 350 mV), and blocks.sp keeps only its AC and noise analyses. The block decks now take
about 36 s at tt, 28 s of it in the comparator offset deck.
