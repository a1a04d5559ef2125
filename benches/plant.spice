* plant: photodiode metric stand-in with one smooth maximum near u = 0.9 V

.subckt plant u metric_p metric_n vss divider=1

* INPUT LOAD
XCu u vss sky130_fd_pr__cap_mim_m3_1 w=50 l=100
XRu u vss vss sky130_fd_pr__res_xhigh_po_0p35 l={10e6/7385}

* KNEE REFERENCES
* The clamp and floor levels come through replicas of the branch diodes at 1000 times their
* size and current, so each branch's knee, where its diode carries 9 nA and its slope is near
* half, stays at the same u at every corner. With fixed levels the two knees moved apart with
* the thresholds, and the slope 250 mV from the optimum fell to 0.65 at ss_cold. The levels put
* the optimum near 0.9 V, with a clamp near 0.38 V and a floor near 1.58 V at tt.
Vrise_knee rise_knee vss 0.798
XDrise_replica rise_knee rise_knee clamp vss sky130_fd_pr__nfet_01v8 W=20 L=1 m=1000 ad=5.8 as=5.8 pd=40.58 ps=40.58
Iclamp clamp vss 9u
Vfall_knee fall_knee vss 0.850
XDfall_replica fall_knee fall_knee floor floor sky130_fd_pr__pfet_01v8 W=20 L=1 m=1000 ad=5.8 as=5.8 pd=40.58 ps=40.58
Ifloor vss floor 9u

* RISING BRANCH
* follows u below the clamp knee and flattens above it
XRrise u rise vss sky130_fd_pr__res_xhigh_po_0p35 l={4e6/7385}
XDrise rise rise clamp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FALLING BRANCH
* held up by the floor below its knee and follows u above it
XRfall u fall vss sky130_fd_pr__res_xhigh_po_0p35 l={4e6/7385}
XDfall fall fall floor floor sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OUTPUT DIVIDER
* 40 MOhm on each side, so the branches see the same load whatever the tap. The tap's source
* resistance, 40 MOhm d (1 - d), drives the multiplier's coupling capacitors and costs J1 at
* 10 kHz, so the divider is not larger.
* xhigh poly keeps the parasitic capacitance of these long resistors off the 10 kHz signal
XRtop_p rise metric_p vss sky130_fd_pr__res_xhigh_po_0p35 l={max(40e6*(1-divider),1e4)/7385}
XRbot_p metric_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={max(40e6*divider,1e4)/7385}
XRtop_n fall metric_n vss sky130_fd_pr__res_xhigh_po_0p35 l={max(40e6*(1-divider),1e4)/7385}
XRbot_n metric_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={max(40e6*divider,1e4)/7385}

.ends plant
