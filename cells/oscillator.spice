* oscillator: three-stage gm-C ring with amplitude control, gain stage, phase switch and squarer

.subckt oscillator vdd vss ibias sel0 sel1 sel2 sel3 sel4 sel5 level0 level1 level2 level3 hold ref refb

* BIAS
* mult = m gives a group of m fingers the mismatch of m separate fingers. With m alone the kit
* draws one finger's mismatch for the whole group.
* 1 nA pfet units of 1 x 8 um, as in the lowpass, and 1 nA nfet units on nbias
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=10 mult=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNU nbias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ibias carries about 2 pF of pfet gate to vdd, which the 10 nA sink alone took 0.2 ms to pull
* down. This gate to vss starts ibias below its working point, where XMB lifts it within the ramp.
XBK vss ibias vss vss sky130_fd_pr__nfet_01v8 W=12 L=20 ad=3.48 as=3.48 pd=24.58 ps=24.58

* RING TAILS
XT1 tail1 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2 tail2 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3 tail3 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RING PAIRS
* lvt pfet at 3 nA a side, gm/ID 22 from the tt table for L = 4 um (make gmid), so gm is about
* 66 nS. The ring swings about 20 mV single-ended.
XP1A out1p out3p tail1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP1B out1n out3n tail1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2A out2p out1p tail2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP2B out2n out1n tail2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3A out3p out2p tail3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XP3B out3n out2n tail3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* RING LOADS
* The cross pair's tail sets the negative part of the load conductance. The loop's followers
* (XJ) feed current into that tail, so a higher trim lowers the stage gain. With trim low the
* 4 nA tail gives a stage gain well above the threshold of 2, for start-up. The fourth nA
* offsets the common-mode tap's 20 nS a node and keeps trim near 0.54 V at tt, where the
* followers carry enough current for the loop's gain.
XD1P out1p out1p vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD1N out1n out1n vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX1P out1p out1n cross1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX1N out1n out1p cross1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK1 cross1 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ1 vdd trim cross1 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2P out2p out2p vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD2N out2n out2n vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX2P out2p out2n cross2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX2N out2n out2p cross2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2 cross2 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ2 vdd trim cross2 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3P out3p out3p vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XD3N out3n out3n vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX3P out3p out3n cross3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XX3N out3n out3p cross3 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3 cross3 nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XJ3 vdd trim cross3 vss sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TIMING CAPACITORS
* Each output returns to ring_cm rather than to vss, so ring_cm follows most of a step in the
* outputs' common mode at once while the supply and the bias come up.
XC1P out1p ring_cm sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC1N out1n ring_cm sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2P out2p ring_cm sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC2N out2n ring_cm sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC3P out3p ring_cm sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XC3N out3n ring_cm sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8

* START-UP SEED
* A common supply ramp only excites the ring's common mode, so 50 fF to vdd on out1p alone kicks
* the differential mode.
XCS vdd out1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* COMMON-MODE TAP
* 49 MOhm of xhigh poly from every output. The six currents cancel, so ring_cm is the outputs'
* mean. The poly's coefficient only moves a load of about 20 nS a node, which the loop trims
* out. Note that the strips' own capacitance, about 0.12 pF at each output, adds to the timing
* capacitors.
XR1P out1p ring_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR1N out1n ring_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR2P out2p ring_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR2N out2n ring_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR3P out3p ring_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR3N out3n ring_cm vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
* ring_cm lags the outputs' common mode by about its capacitance to ground times 8 MOhm times
* their slew, and the rectifier reads each mV of lag as 16% of swing. Keep ring_cm free of other
* capacitance: with 97 MOhm strips and 0.4 pF to vdd, the lag held trim 0.15 V high after the
* start-up burst at ss, 0 C, 1.62 V with res and cap high, and the ring stayed off past 1 ms.

* RECTIFIER
* The six outputs against ring_cm, weighted 6 to 7, so the pair balances where the mean of
* exp(v/nUT) over the six phases is about 7/6, near 20 mV single-ended. The six phases leave
* ripple only at 6 f_d. lvt nfets for the lowest n. The cascodes hold both drains at one
* voltage, because at L = 8 um a 0.4 V drain difference moved the balance by 10% in current.
* Two fingers a device on the ring side and fourteen at ring_cm, for offset.
XRT rtail nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRA1 ringside out1p rtail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA2 ringside out1n rtail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA3 ringside out2p rtail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA4 ringside out2n rtail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA5 ringside out3p rtail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRA6 ringside out3n rtail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=8 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB cmside ring_cm rtail vss sky130_fd_pr__nfet_01v8_lvt W=3.72 L=8 m=14 mult=14 ad=1.13 as=1.13 pd=8.4 ps=8.4
XRC1 rmirror cascode ringside vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRC2 trim cascode cmside vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRM1 rmirror rmirror vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRM2 mirror_out rmirror vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The output device sat at vdd - trim and the diode at its own gate voltage, so the dither fell
* from 99 to 84 mV between 1.62 and 1.98 V at ss, 0 C. This cascode holds the output's drain near
* the diode's at every supply.
XRMC trim rmirror mirror_out vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The mirror's gate couples up to vdd with the supply, and until the ring side pulls it down the
* ring_cm side alone drags trim low. This gate to vss starts it nearer its working point.
XRK vss rmirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOOP FILTER
* Proportional-integral, 24 MOhm and 1.8 pF, a zero near 3.7 kHz. A bare integrator leaves the
* ring's envelope, itself an integrator of the excess gain, without damping. The xhigh
* coefficient would move only the zero and the proportional gain.
XRZ trim trim_zero vss sky130_fd_pr__res_xhigh_po_0p35 l=3300
XCI trim_zero start sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CASCODE BIAS AND INTEGRATOR START
* XCI returns to start, an nfet gate voltage a little under the followers' working point, so the
* integrator begins near its final state and the ring starts at high gain. XZC is an lvt
* device so that the rectifier's drains sit about 0.15 V under trim and the cm-side cascode
* stays saturated.
XZU cascode ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZC cascode cascode start vss sky130_fd_pr__nfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XZD start start vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 ad=0.15 as=0.15 pd=1.58 ps=1.58

* GAIN STAGE
* Non-inverting capacitive gain of 1 + CG/CF from out3p, about 5 with the parasitics of minus.
* One-hot level lines add segments to CG: level0 for 1.0, level1 for 0.8 and level2 for 0.65 of
* the default. level3 needs no switch, because CG alone gives 0.5. RF sets the DC and puts a
* zero near 2 kHz, which lowers the gain at f_d by about 2%. The xhigh coefficient would move
* that by a few tenths of a percent.
XGT gtail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8 m=60 mult=60 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP gmirror out3p gtail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGN gout minus gtail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XGM1 gmirror gmirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGM2 gout gmirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCF gout minus sky130_fd_pr__cap_mim_m3_1 w=14.43 l=14.43
XRF gout minus vss sky130_fd_pr__res_xhigh_po_0p35 l=26400
XCG minus vss sky130_fd_pr__cap_mim_m3_1 w=11.43 l=11.43
XCG0 minus gain0 sky130_fd_pr__cap_mim_m3_1 w=27.06 l=27.06
XCG1 minus gain1 sky130_fd_pr__cap_mim_m3_1 w=20.93 l=20.93
XCG2 minus gain2 sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75
* switches on the grounded side, so no signal crosses them
XW0 gain0 level0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW1 gain1 level1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XW2 gain2 level2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DITHER DRIVE
* pfet follower with its own well, so the preset path does not load the gain stage. Cc is 0.94
* of the 4.9 pF on hold.
XFS drive ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF vss gout drive drive sky130_fd_pr__pfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
XCC hold drive sky130_fd_pr__cap_mim_m3_1 w=47.8 l=47.8

* PHASE SWITCH
* lag of each tap behind out3p, every tap on exactly two switches
*   sel  plus   minus  lag
*   0    out3p  out3n    0
*   1    out1n  out1p   60
*   2    out2p  out2n  120
*   3    out3n  out3p  180
*   4    out1p  out1n  240
*   5    out2n  out2p  300
XS0A plus sel0 out3p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0B minus_ref sel0 out3n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1A plus sel1 out1n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1B minus_ref sel1 out1p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2A plus sel2 out2p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2B minus_ref sel2 out2n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3A plus sel3 out3n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3B minus_ref sel3 out3p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4A plus sel4 out1p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4B minus_ref sel4 out1n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5A plus sel5 out2n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5B minus_ref sel5 out2p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SQUARER
* pfet pair of 8 x 2 um, four times the former area, because the taps now swing about 40 mV
* differential and the pair's offset turns into phase error.
XCT ctail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA cdiode plus ctail vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB cfirst minus_ref ctail vdd sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCM1 cdiode cdiode vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2 cfirst cdiode vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage, its pull-up from a mirror so its output reaches both rails
XCN csecond cfirst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP csecond ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* snap action against chatter on kickback from the squarer's own edges
XH1 snap ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 cfirst csecond snap vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper, more current into csecond once the first inverter has switched
XSK keep ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN csecond square keep vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* OUTPUT INVERTERS
* The first inverter sees a slow edge, so L = 2 um keeps its crossover current small.
XI1N square csecond vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1P square csecond vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2N refb square vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P refb square vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI3N squareb square vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3P squareb square vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI4N ref squareb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4P ref squareb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* OPERATING-POINT CLAMP
* ring_cm reaches its DC only through xhigh poly, whose voltage-dependent body let one mismatch
* sample's operating point settle at -3e15 V. A junction to vss bounds it and leaks about 1 pA.
XDL vss ring_cm sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4

* WIRE ESTIMATES
* ring outputs to the capacitors, the rectifier and the switches, about 200 um each
Cw_out1p out1p vss 10f
Cw_out1n out1n vss 10f
Cw_out2p out2p vss 10f
Cw_out2n out2n vss 10f
Cw_out3p out3p vss 10f
Cw_out3n out3n vss 10f
* gain stage to follower, follower to Cc, switch busses to the squarer
Cw_gout gout vss 5f
Cw_drive drive vss 5f
Cw_plus plus vss 5f
Cw_minus minus_ref vss 5f

.ends oscillator
