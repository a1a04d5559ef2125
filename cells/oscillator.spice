* oscillator: three-stage differential ring with a corner-compensated swing, phase switch and squarer

.subckt oscillator vdd vss ibias sel0 sel1 sel2 sel3 sel4 sel5 hold ref refb

* BIAS
* mult = m gives a group of m fingers the mismatch of m separate fingers. With m alone the kit
* draws one finger's mismatch for the whole group.
* unit of 1.7 nA in weak inversion at 2 x 8 um. Each ring tail is nine units less two nfet
* units, so its spread is several times a unit's. At four times the area of a 1 x 4 um unit the
* spread of the swing over mismatch halves. The follower and squarer copies keep 1 x 4 um units,
* whose currents need no exact ratio.
XMB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWING REFERENCE
* The swing is Itail*Rload, and Rload spreads +-15% over the corners while the reference
* current does not. Half of each tail is therefore made VGS/Rsense, with an lvt diode whose
* VGS falls by as much as the poly rises, so the swing holds within a few percent.
XMA sense ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=6 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Rsense is 64 MOhm of the load poly and takes about 5 of the 10 nA at tt. At 70 MOhm the dither
* at u fell to 86 mV at ff, 70 C with the poly low, where the swing needs the larger poly share.
XRS sense vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8600
* the rest runs in the diode, weak inversion at 3 nA a finger of 2 x 8 um
XMS sense sense vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RING
* Each tail sources nine units and gives back the diode current, which leaves a
* fixed part plus the Rsense current, about 10 nA at tt with equal shares.
XT1 tail1 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2 tail2 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 tail3 ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1 tail1 sense vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 tail2 sense vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK3 tail3 sense vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gm/ID 25 at 5 nA a side, wide for gain, L = 1 um
XP1A out1p out3p tail1 vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP1B out1n out3n tail1 vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP2A out2p out1p tail2 vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP2B out2n out1n tail2 vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP3A out3p out2p tail3 vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XP3B out3n out2n tail3 vdd sky130_fd_pr__pfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* 48 MOhm loads, the stage pole with the output capacitance
XR1P out1p vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR1N out1n vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR2P out2p vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR2N out2n vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR3P out3p vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6600
XR3N out3n vss vss sky130_fd_pr__res_xhigh_po_0p35 l=6600

* DITHER DRIVE
* Cc is driven from a follower and not from out3p itself. The preset path on hold loads
* the driving node through Cc with about 54 MOhm, which the 48 MOhm ring load would feel
* as a 30% swing change when preset is released. The follower presents under 1 MOhm.
* pfet with its own well, gm/ID 22 at 67 nA
XFS drive ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=40 mult=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF vss out3p drive drive sky130_fd_pr__pfet_01v8 W=36 L=0.5 ad=10.44 as=10.44 pd=72.58 ps=72.58
* Cc, 4.6 pF, 0.94 of the 4.9 pF on the hold node, so the dither at u is near 100 mV and J1 = 50 mV
* is reached with the plant's divider well under 0.9 at every corner (plant slope near 0.7 at 10 kHz)
XCC hold drive sky130_fd_pr__cap_mim_m3_1 w=47.8 l=47.8

* TIMING CAPACITORS
XCT1P out1p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT1N out1n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT2P out2p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT2N out2n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT3P out3p vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCT3N out3n vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* START-UP SEED
* A common supply ramp only excites the ring's common mode. This 50 fF to vdd on out1p
* alone kicks the differential mode during the ramp.
XCS vdd out1p sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* PHASE SWITCH
* Lag of each tap behind out3p, which follows from a 240 degree lag per inverting stage:
*   sel  plus   minus  lag
*   0    out3p  out3n    0
*   1    out1n  out1p   60
*   2    out2p  out2n  120
*   3    out3n  out3p  180
*   4    out1p  out1n  240
*   5    out2n  out2p  300
* Every tap drives exactly two switches, so the ring loads stay equal.
XS0A plus sel0 out3p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0B minus sel0 out3n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1A plus sel1 out1n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1B minus sel1 out1p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2A plus sel2 out2p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2B minus sel2 out2n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3A plus sel3 out3n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3B minus sel3 out3p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4A plus sel4 out1p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4B minus sel4 out1n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5A plus sel5 out2n vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5B minus sel5 out2p vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SQUARER
* pfet pair because the ring sits about 0.2 V above vss, 27 nA tail
XCT ctail ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA cdiode plus ctail vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB cfirst minus ctail vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCM1 cdiode cdiode vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCM2 cfirst cdiode vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage, 13 nA pull-up, so its output reaches both rails
XCN csecond cfirst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCP csecond ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 3 nA into cfirst once the output has switched. This snap action stops the squarer
* from chattering on kickback from its own edges, and it delays only the falling edge.
XH1 snap ibias vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XH2 cfirst csecond snap vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* square turns on 20 nA more into csecond once the first inverter has switched, which
* speeds the slow rising edge and holds it against kickback from ref. It is a mirror and
* not a bare switch because XCN has to pull against it on every falling edge.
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

* WIRE ESTIMATES
* ring outputs run to the capacitor array and the switch, about 200 um each
Cw_out1p out1p vss 10f
Cw_out1n out1n vss 10f
Cw_out2p out2p vss 10f
Cw_out2n out2n vss 10f
Cw_out3p out3p vss 10f
Cw_out3n out3n vss 10f
* follower output to Cc
Cw_drive drive vss 5f
* switch busses to the squarer
Cw_plus plus vss 5f
Cw_minus minus vss 5f

.ends oscillator
