* plant: photodiode metric stand-in with one smooth maximum near u = 0.9 V

.subckt plant u metric_p metric_n vss divider=1

* INPUT LOAD
XCu u vss sky130_fd_pr__cap_mim_m3_1 w=50 l=100
XRu u vss vss sky130_fd_pr__res_xhigh_po_0p35 l={10e6/7385}

* REFERENCES
Vclamp clamp vss 0.4
Vfloor floor vss 1.6

* RISING BRANCH
* follows u below the clamp knee and flattens above it
XRrise u rise vss sky130_fd_pr__res_xhigh_po_0p35 l={4e6/7385}
XDrise rise rise clamp vss sky130_fd_pr__nfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* FALLING BRANCH
* held up by the floor below its knee and follows u above it
XRfall u fall vss sky130_fd_pr__res_xhigh_po_0p35 l={4e6/7385}
XDfall fall fall floor floor sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OUTPUT DIVIDER
* 80 MOhm on each side, so the branches see the same load whatever the tap
* xhigh poly keeps the parasitic capacitance of these long resistors off the 10 kHz signal
XRtop_p rise metric_p vss sky130_fd_pr__res_xhigh_po_0p35 l={max(80e6*(1-divider),1e4)/7385}
XRbot_p metric_p vss vss sky130_fd_pr__res_xhigh_po_0p35 l={max(80e6*divider,1e4)/7385}
XRtop_n fall metric_n vss sky130_fd_pr__res_xhigh_po_0p35 l={max(80e6*(1-divider),1e4)/7385}
XRbot_n metric_n vss vss sky130_fd_pr__res_xhigh_po_0p35 l={max(80e6*divider,1e4)/7385}

.ends plant
