* The cells of bench channel_lock
* comparator, extracted by Magic
.subckt comparator vdd vss ibias in_p in_n az az_clamp strobe dec
X0 dec strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

* sky130_fd_sc_hd__buf_1
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
.ends

* bias
.subckt bias vdd vss iref ib_osc ib_mul ib_lpf ib_cmp ib_cp ib_buf
.ends

* oscillator
.subckt oscillator vdd vss ibias sel0 sel1 sel2 sel3 sel4 sel5 hold ref refb
.ends
