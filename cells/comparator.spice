.subckt comparator vdd vss ibias in_p in_n az az_clamp strobe dec

* REFERENCE
* gm/ID near 21 at 10 nA in 24 um, the current density of the 1 nA unit of 2.4 um in the other blocks.
* Three 8 um fingers each, drawn so: every drawn finger is a device of its own in the extracted
* netlist that the closed loops simulate.
XMref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcopy bias_n ibias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLAMP LEVEL
* Own 10 nA diode, so closing the clamp does not disturb the tail bias.
* It sets the second stage input common mode near 0.54 V.
XMcopy_clamp clamp_level ibias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=2 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMclamp_diode clamp_level clamp_level vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* CONTROL COMPLEMENTS
XMinv_az_n az_bar az vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMinv_az_p az_bar az vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* INPUT SWITCHES
* While az is high both preamp gates sit on in_n, so the filter output is never shorted.
* gate_n keeps an always-on gate of the same size to match the load and injection on gate_p.
XMsig_p_n gate_p az_bar in_p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsig_p_p gate_p az in_p vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMzero_n gate_p az in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMzero_p gate_p az_bar in_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsig_n_n gate_n vdd in_n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsig_n_p gate_n vss in_n vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PREAMP
* 40 nA tail
XMtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt pair at gm/ID near 27, for inputs down to 0.5 V
XMin_p out_n gate_p tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin_n out_p gate_n tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 15.1 MOhm loads, gain near 8 at the preamp outputs
* 325 Ohm/sq poly with its linear model: a chain of xhigh poly here settled on a false solution with
* out_p at -0.95 V in a closed-loop run at ss_cold, after which every decision was 1.
* 0.4 um wide, because the drawn 0.35 um width extracts as res_high_po_0p35 with a nonlinear model.
* l is the drawn meander as Magic extracts it.
XRload_p vdd out_p vss sky130_fd_pr__res_high_po w=0.4 l=18105
XRload_n vdd out_n vss sky130_fd_pr__res_high_po w=0.4 l=18105

* OFFSET STORAGE
* about 290 fF each as two 8.5 um units, drawn ABBA; top plate on the latch side
* Large against the second stage gates and the drawn tracks on the latch nodes, which divide the
* preamp gain before the second stage.
XCstore_p_a latch_p out_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCstore_p_b latch_p out_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCstore_n_a latch_n out_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XCstore_n_b latch_n out_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
XMclamp_p latch_p az_clamp clamp_level vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMclamp_n latch_n az_clamp clamp_level vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SECOND STAGE
* Continuous-time gain after the storage capacitors, so the latch is handed a logic level.
* A StrongARM fed from the storage nodes could be left on its balanced point when
* ngspice stepped over the strobe edge, even with 20 mV at the input.
* 20 nA tail: at 10 nA the drawn stage moved its output too little in one slot for a 1 mV
* input at ff_hot
XMgain_tail gain_tail bias_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID near 27 at 10 nA, 16 um2 each for matching
XMgain_a gain_mirror latch_p gain_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgain_b gain_out latch_n gain_tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 20 at 10 nA, lvt for headroom at ss_cold
* 45 um2 each: the lvt pfet's threshold spread is about 2.5 times the lvt nfet's, and this mirror
* set most of the residual offset after auto-zero at 1.4/2.
XMmirror_diode gain_mirror gain_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.6 L=8 ad=1.624 as=1.624 pd=11.78 ps=11.78
XMmirror_copy gain_out gain_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5.6 L=8 ad=1.624 as=1.624 pd=11.78 ps=11.78
* Parked on its balanced point while az is high, so it need not slew from a rail in S2.
* The output node carries about 40 fF and the slew from a rail took the whole slot.
XMpark_gain gain_out az_bar gain_mirror vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* THIRD STAGE
* Same pfet and W/L as the mirror, so it trips near the balance of the second stage. Its own
* spread is divided by the second stage gain, so it keeps the small size.
* level is low when in_p > in_n
XMdrive_p level gain_out vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.4 L=2 ad=0.406 as=0.406 pd=3.38 ps=3.38
* 15 nA, half again the current of one side of the second stage. The level stage then rests low at
* the balance of the second stage, and a dip of gain_out early in S2 no longer swings level
* across the inverter. The shift of the trip point is divided by both gains ahead of it.
XMdrive_n level bias_n vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* held low while az is high, to keep the inverter out of its crowbar region
XMpark_level level az vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* long inverter limits the crowbar current while level moves
XMsense_n level_bar level vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsense_p level_bar level vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LATCH
* nfet StrongARM, both sides precharged to vdd while strobe is low
* Its inputs are complementary logic levels, so it has no balanced point to park on.
XMlatch_tail latch_tail strobe vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlatch_a node_a level_bar latch_tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlatch_b node_b level latch_tail vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_na decide_a decide_b node_a vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_nb decide_b decide_a node_b vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_pa decide_a decide_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcross_pb decide_b decide_a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMreset_a decide_a strobe vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreset_b decide_b strobe vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreset_na node_a strobe vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMreset_nb node_b strobe vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* DECISION HOLD
XMset_a_n set_a decide_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMset_a_p set_a decide_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMset_b_n set_b decide_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMset_b_p set_b decide_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* write drivers, side a sets held
XMwrite_a_p held decide_a vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwrite_a_n held_bar set_a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwrite_b_p held_bar decide_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMwrite_b_n held set_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Starved keeper on 100 fF nodes. A full-strength cross-coupled pair was flipped by ngspice
* inside one large step with both set inputs low. With the keeper held to a few nA the
* hold nodes can move at most about 0.1 V in a 2 us step, so the flipped state is out of reach.
* 1 nA, a tenth of the reference's width
XMkeep_source keep_high ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 ad=0.696 as=0.696 pd=5.38 ps=5.38
* about 4 nA
XMkeep_sink keep_low bias_n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_pa held held_bar keep_high vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_na held held_bar keep_low vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_pb held_bar held keep_high vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMkeep_nb held_bar held keep_low vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XChold_p held vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XChold_n held_bar vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* output
XMout_n dec held_bar vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMout_p dec held_bar vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends comparator
