The model locked a quarter sooner than the transistors with the adaptive step
==============================================================================

With the adaptive step the model bench gave model_agreement of 18.1% at tt, 25.3% at ss_cold and
17.2% at ff_hot, against at most 25%, where the fixed step had given 2 to 7%. The model was
always the faster one (1.77 against 2.16 ms at tt).

Cause: the traces agree while u slews at 20 mV a decision, but the transistor loop reverses about
one decision later at each crossing of the optimum, so it overshoots and undershoots by one more
step and leaves the 25 mV band once more. A deck of the multiplier, lowpass and comparator with
the slot clocks, fed a 50 mV J1 tone that ramps through zero at the rate of a 20 mV slew, shows the
lowpass output held on its limit of 160 to 165 mV and then crossing zero later than the model's
linear path does on the same tone, by 62.5 us at tt, 64.5 us at ss_cold and 25.7 us at ff_hot.
With a 5 mV tone at tt the difference is 6.4 us, so it is a large-signal effect that a 5 mV step
hid.

Fix: the model bench measures that lag at each corner with the ramp deck (model/ramp.sp), and the
model hands the comparator its fitted lowpass output ``path_lag`` late. model_agreement is then
4.5%, 3.0% and 1.0% at tt, ss_cold and ff_hot (``signoff sim signoff/drawtune.toml model``).
