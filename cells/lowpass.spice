* lowpass: third-order elliptic gm-C ladder, common mode set by its loads

.subckt lowpass vdd vss ibias in_p in_n tune0 tune1 tune2 tune3 out_p out_n

* TUNED REFERENCE
* mult = m gives a group of m fingers the mismatch of m separate fingers. With m alone the kit
* draws one finger's mismatch for the whole group.
* Each code switches in a diode of 28, 26, 30 or 25 units, which scales every tail by
* 1.00, 1.08, 0.93 or 1.12. Whole units are used because pfets near W = 1 um do not
* scale with width. The switch sits in the drain, so its drop stays off the gate line.
XD0 diode_0 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=28 mult=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW0 diode_0 tune0 ibias vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1 diode_1 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=26 mult=26 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW1 diode_1 tune1 ibias vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2 diode_2 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=30 mult=30 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2 diode_2 tune2 ibias vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3 diode_3 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=25 mult=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW3 diode_3 tune3 ibias vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRANSCONDUCTORS
* 2.1 nA tails, pfet lvt pairs of 64 um2 for offset
* The termination runs at two thirds of the tail current to raise the DC gain, and the
* inductor capacitor is scaled up to match.

* inductor current into the first node
XTA tail_a ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA in_p lc_p tail_a vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNA in_n lc_n tail_a vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* first node onto the inductor node
XTB tail_b ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB lc_n in_p tail_b vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNB lc_p in_n tail_b vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* output onto the inductor node
XTC tail_c ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPC lc_p out_p tail_c vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNC lc_n out_n tail_c vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* inductor current into the output
XTD tail_d ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD out_n lc_p tail_d vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XND out_p lc_n tail_d vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* load termination
XTT tail_t ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT out_p out_p tail_t vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6
XNT out_n out_n tail_t vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 ad=2.32 as=2.32 pd=16.6 ps=16.6

* INDUCTOR NODE LOADS
* lifted like the output, so every pair keeps its drains below its sources
XKDP lc_p lc_p shift_lc vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKXP lc_p lc_n shift_lc vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKDN lc_n lc_n shift_lc vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKXN lc_n lc_p shift_lc vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKS shift_lc shift_lc vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT LOADS
* The loads return through a shared lvt diode, which lifts the common mode by one lvt
* gate voltage because the loads alone sit below 0.6 V at ff and 70 C.
XODP1 out_p out_p xodp_1 vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XODP2 xodp_1 out_p shift_out vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOXP1 out_p out_n xoxp_1 vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOXP2 xoxp_1 out_n shift_out vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XODN1 out_n out_n xodn_1 vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XODN2 xodn_1 out_n shift_out vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOXN1 out_n out_p xoxn_1 vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOXN2 xoxn_1 out_p shift_out vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOS shift_out shift_out vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* LADDER CAPACITORS
* Across each pair, so every plate counts twice per side. C1 is small because the
* gates of the multiplier output loads carry most of the first-node capacitance.
XC1 in_p in_n sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
XCL lc_p lc_n sky130_fd_pr__cap_mim_m3_1 w=24.0 l=24.0
XC3 out_p out_n sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* Floating capacitor across the inductor, zero near 2 f_d. At 3 x 3 um the notch lies between
* 2 f_d of the slow-dither and the fast-dither corners, which keeps every tune code above 42 dB
* at 2 f_d over the locked and the crossed corners. At 3.3 um it fell to 39.4 dB at ff, 70 C,
* 1.62 V with the poly and MIM low.
XC2P in_p out_p sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0
XC2N in_n out_n sky130_fd_pr__cap_mim_m3_1 w=3.0 l=3.0

* WIRE ESTIMATES
* ladder nodes run between the five cells, about 100 um each
Cw_in_p in_p vss 10f
Cw_in_n in_n vss 10f
Cw_lc_p lc_p vss 10f
Cw_lc_n lc_n vss 10f
Cw_out_p out_p vss 10f
Cw_out_n out_n vss 10f

.ends lowpass
