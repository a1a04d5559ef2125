A closed loop that missed its own J1 twice
==========================================

In a clean-clone run of the whole CI on revision e04dafd, channel_lock at tt gave no figure on the
upper start side. The two pre-runs in reset put the secant divider at 0.7196 for J1 = 50 mV. The
closed loop at that divider read its own J1 over the preset interval as 48.17 mV (3.7% low), ran
again at the proportional divider 0.7469 and read 51.90 mV (3.8% high), and the deck failed the
side. In the same run channel_lock at ff_hot read 48.15 mV after the pre-runs' secant and passed
only on its second 5 ms closed loop.

Cause: the pre-runs hold the logic in reset, and the closed loop runs its slots through the preset
interval. The closed loop's J1 at a given divider differs from the pre-run's by up to about 4%,
more than the 3% within which a closed loop judges its error. A second 5 ms closed loop at a
proportional divider could miss again, and each such miss cost a whole closed loop.

Fix: the closed loop halts just after preset falls (0.87 ms, `stop when`; 0.92 ms since the reset synchroniser moved preset's fall to 0.8975 ms), measures its own J1
(measure.py start), and resumes to 5.01 ms only when that J1 is within 3%. Otherwise it starts
again at the divider from its own J1 (proportional, then the guarded secant of its last two
starts), at most four times. The start is the same data that the closed-loop measurement later
reads, so a resumed run always judges its error. A miss now costs 0.87 ms of the closed loop
instead of 5 ms, and one pre-run in reset at the deck's own guess (near the typical answer) is
enough to give the first start. The pre-run-only deck j1_reach keeps its two pre-runs.
