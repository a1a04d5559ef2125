* multiplier: chopped Gilbert cell, pfet metric pair switched by the squared reference

.subckt multiplier vdd vss ibias metric_p metric_n ref refb out_p out_n

* BIAS
* 10 nA diode, weak inversion at L = 8 um
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL
* mult = m gives a group of m fingers the mismatch of m separate fingers. With m alone the kit
* draws one finger's mismatch for the whole group.
* 100 nA, ten unit copies of the diode. The gain into the lowpass follows this current, and
* the lowpass's own offset is referred to J1 through that gain.
XMT tail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=10 mult=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* METRIC PAIR
* weak inversion at 50 nA a side, L = 8 um so its output conductance does not shunt the
* lowpass termination
XMP drain_p gate_p tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN drain_n gate_n tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* QUAD
* ref high steers drain_n to out_p, so a metric in phase with ref drives out_p up.
* These are pfet lvt because an nfet with only vdd on its gate starves at ss and 1.62 V.
XS1 drain_n refb out_p vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2 drain_p refb out_n vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3 drain_p ref out_p vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4 drain_n ref out_n vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CHOPPED LOADS
* Two nfets have their gates on out_p and two on out_n. In each half period one of each
* pair is a diode and the other is the cross-coupled device of the other side, which
* sets the common mode with no differential conductance. Only the drains are swapped on
* ref, so the load mismatch, both as offset current and as conductance left between
* diode and cross device, changes sign every half period and leaves as ripple at f_d.
* Each load is 60 um2 in three parts, because the swapped conductance still moves the DC
* gain in second order.
XLP1A load_1 out_p xlp1_1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1B xlp1_1 out_p xlp1_2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP1C xlp1_2 out_p shift vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2A load_2 out_p xlp2_1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2B xlp2_1 out_p xlp2_2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2C xlp2_2 out_p shift vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1A load_3 out_n xln1_1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1B xln1_1 out_n xln1_2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN1C xln1_2 out_n shift vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2A load_4 out_n xln2_1 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2B xln2_1 out_n xln2_2 vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN2C xln2_2 out_n shift vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt diode lifts the outputs to the level of the lowpass nodes, eight units for the 100 nA
XLS shift shift vss vss sky130_fd_pr__nfet_01v8_lvt W=4.2 L=8 m=8 mult=8 ad=1.22 as=1.22 pd=8.98 ps=8.98
* drain switches, ref high: load_1 and load_4 on out_p, load_2 and load_3 on out_n
XC1 out_p refb load_1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2 out_n refb load_2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC3 out_n refb load_3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC4 out_p refb load_4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC5 out_n ref load_1 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC6 out_p ref load_2 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC7 out_p ref load_3 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC8 out_n ref load_4 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT CLAMP
* Far from the optimum the path is driven many times past its linear range, and the outputs
* parted by up to 0.8 V. The quad then swung the pair drains that far at every reference edge,
* and in simulation each such edge cost several failed Newton solves. Each lvt nfet conducts from
* the higher output once the two part by about 0.35 V. Its body at vss lifts its threshold by the
* output level, so for small signals it lowers the path gain by 1.4% at ff, 70 C and by under
* 0.1% at tt and ss, 0 C. Eight or sixteen 10 um fingers lowered it by 2.8 and 5.5% there and
* saved no more simulation time.
XCLP out_p out_p out_n vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCLN out_n out_n out_p vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* AC COUPLING
* 2 pF each, top plate on the gate
XCP gate_p metric_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCN gate_n metric_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* COUPLING BIAS LEVEL
* eight units in series, about 1.6 nA
XMV1 vb_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV2 vb_2 ibias vb_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV3 vb_3 ibias vb_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV4 vb_4 ibias vb_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV5 vb_5 ibias vb_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV6 vb_6 ibias vb_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV7 vb_7 ibias vb_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV8 vb ibias vb_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A replica of the output loads at lower current density sets vb below the outputs, so
* the pair and its tail both keep their headroom from ss to ff.
XMD1A vb vb vb_1d vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1B vb_1d vb vb_2d vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1C vb_2d vb vb_shift vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2 vb_shift vb_shift vss vss sky130_fd_pr__nfet_01v8_lvt W=4.2 L=8 m=4 mult=4 ad=1.22 as=1.22 pd=8.98 ps=8.98

* COUPLING FOLLOWERS
* Each gate is held at vb by a follower whose output conductance is the gm of one input
* device at under 1 nA, so the coupling time constant follows the reference current and
* UT instead of a leakage. The follower offset is chopped with the pair, and the devices
* are sized to keep the resulting ripple small.
XFT1P tail_fp_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT2P tail_fp_2 ibias tail_fp_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT3P tail_fp_3 ibias tail_fp_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT4P tail_fp_4 ibias tail_fp_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT5P tail_fp_5 ibias tail_fp_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT6P tail_fp_6 ibias tail_fp_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT7P tail_fp_7 ibias tail_fp_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT8P tail_fp ibias tail_fp_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFAP mirror_p vb tail_fp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFBP gate_p gate_p tail_fp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFCP mirror_p mirror_p vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFDP gate_p mirror_p vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* same follower for gate_n
XFT1N tail_fn_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT2N tail_fn_2 ibias tail_fn_1 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT3N tail_fn_3 ibias tail_fn_2 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT4N tail_fn_4 ibias tail_fn_3 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT5N tail_fn_5 ibias tail_fn_4 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT6N tail_fn_6 ibias tail_fn_5 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT7N tail_fn_7 ibias tail_fn_6 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFT8N tail_fn ibias tail_fn_7 vdd sky130_fd_pr__pfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFAN mirror_n vb tail_fn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFBN gate_n gate_n tail_fn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFCN mirror_n mirror_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFDN gate_n mirror_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NO PRESET HOLD
* The coupled nodes are not held during preset. The followers settle them with a time constant
* near 110 us, seven times within the 0.8 ms preset, and a stronger hold would load the metric
* pins through Cac while J1 is measured.

* WIRE ESTIMATES
* pair drains to the quad, and the reference lines across the quad
Cw_drain_p drain_p vss 5f
Cw_drain_n drain_n vss 5f
Cw_gate_p gate_p vss 10f
Cw_gate_n gate_n vss 10f

.ends multiplier
