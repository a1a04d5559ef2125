* mismatch held off in the blocks around the one under study

.subckt quiet_multiplier vdd vss ibias metric_p metric_n ref refb out_p out_n MC_MM_SWITCH=0
X1 vdd vss ibias metric_p metric_n ref refb out_p out_n multiplier
.ends quiet_multiplier

.subckt quiet_lowpass vdd vss ibias in_p in_n tune0 tune1 tune2 tune3 out_p out_n MC_MM_SWITCH=0
X1 vdd vss ibias in_p in_n tune0 tune1 tune2 tune3 out_p out_n lowpass
.ends quiet_lowpass

.subckt quiet_comparator vdd vss ibias in_p in_n az az_clamp strobe dec MC_MM_SWITCH=0
X1 vdd vss ibias in_p in_n az az_clamp strobe dec comparator
.ends quiet_comparator
