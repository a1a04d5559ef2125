* bias: bench reference into an nfet diode, one 10 nA sink for each block

.subckt bias vdd vss iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf

* REFERENCE DIODE
* mult = m gives a group of m fingers the mismatch of m separate fingers. With m alone the kit
* draws one finger's mismatch for the whole group.
* ten unit fingers carry the 100 nA reference, so each output unit sinks 10 nA
* L = 8 um keeps the unit at gm/ID near 22 with VGS well above the 4 UT floor and little DIBL
XMD iref iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT SINKS
XMO1 ib_osc iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 ib_mul iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO3 ib_lpf iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO4 ib_cmp iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO5 ib_cp iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO6 ib_buf iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATE
* the reference gate line runs to all six sinks, about 300 um of metal 1
Cw_gate iref vss 30f

.ends bias
