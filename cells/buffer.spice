* buffer: two-stage Miller follower from hold to u

.subckt buffer vdd vss ibias in out

* REFERENCE
* mult = m gives a group of m fingers the mismatch of m separate fingers. With m alone the kit
* draws one finger's mismatch for the whole group.
* gm/ID near 21 at 1 nA a finger, the same finger as in the charge pump
XMref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=10 mult=10 ad=0.70 as=0.70 pd=5.38 ps=5.38
XMcopy bias_n ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=10 mult=10 ad=0.70 as=0.70 pd=5.38 ps=5.38
* gm/ID near 23 at 10 nA a finger
XMbias_n bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT STAGE
* 40 nA tail
XMtail tail bias_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lvt pair at gm/ID near 27, so hold can reach 1.225 V at 1.62 V
XMin_p first in tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin_n mirror out tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt load at about the density of the output device, so the first stage sits near balance
XMload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_out first mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* 210 nA sink plus the plant current
XMsink out bias_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=21 mult=21 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gm/ID near 18, not deeper, because a wide lvt pfet needs almost no VSG at ff and 70 C
* and would push the first stage into its top rail
XMdrive out first vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* COMPENSATION
* Rz places a left-half-plane zero near 200 kHz to make up for the low second pole.
* 740 kOhm of high poly and not xhigh: the xhigh model's resistance turns negative above about
* 900 V across it, and in 2 of 20 mismatch samples of the oscillator bench the floating node
* between Rz and Cc jumped to such a false solution and stayed there.
XRz first compensation vss sky130_fd_pr__res_high_po_0p35 l=740
* bottom plate on out, the low-impedance side
XCc compensation out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* START-UP
* bias_n charges its 100 um2 of gate from one 10 nA copy and comes up some 30 us after the
* supply. Until then the output pfet is on and the sink is off, which drove u to about 1.45 V.
* While bias_n is low, starting is high and pulls the load mirror down, so first sits at vdd
* and the output pfet is off.
* a sink finger, so starting falls once bias_n carries about a tenth of its current
XMready starting bias_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one 1 nA reference finger, the only static cost
XMlift starting ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 ad=0.70 as=0.70 pd=5.38 ps=5.38
* 50 fF lifts starting with the ramp, before the 1 nA could
XCkick vdd starting sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* long, so the start-up current stays in the microamps
XMstart mirror starting vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE ESTIMATES
Cw_first first vss 10f
Cw_out out vss 20f
Cw_starting starting vss 5f

.ends buffer
