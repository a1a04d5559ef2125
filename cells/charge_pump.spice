* charge_pump: steered up and down currents onto Chold, with the 20 MOhm preset path

.subckt charge_pump vdd vss ibias up down step0 step1 step2 step3 preset vpreset hold

* REFERENCE
* mult = m gives a group of m fingers the mismatch of m separate fingers. With m alone the kit
* draws one finger's mismatch for the whole group.
* gm/ID near 21 at 1 nA a finger, L = 2 um for output resistance (gm/gds near 700)
* Every leg uses this same finger because narrow pfets carry up to twice their width share here.
XMref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=10 mult=10 ad=0.70 as=0.70 pd=5.38 ps=5.38

* CONTROL COMPLEMENTS
XMinv_up_n up_bar up vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv_up_p up_bar up vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv_down_n down_bar down vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv_down_p down_bar down vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv_preset_n preset_bar preset vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv_preset_p preset_bar preset vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv_step0_n step0_bar step0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv_step0_p step0_bar step0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv_step1_n step1_bar step1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv_step1_p step1_bar step1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv_step2_n step2_bar step2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv_step2_p step2_bar step2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMinv_step3_n step3_bar step3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinv_step3_p step3_bar step3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* STEP SELECT
* A selected leg gate joins the reference line, the others are tied to vdd.
XMsel0_n ibias step0 gate0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel0_p ibias step0_bar gate0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoff0 gate0 step0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel1_n ibias step1 gate1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel1_p ibias step1_bar gate1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoff1 gate1 step1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel2_n ibias step2 gate2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel2_p ibias step2_bar gate2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoff2 gate2 step2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel3_n ibias step3 gate3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMsel3_p ibias step3_bar gate3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoff3 gate3 step3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* UP LEGS
* 1, 2, 4 and 8 unit fingers of the reference, 1 nA each. Each leg is one m group whose kit
* mult draws the mismatch of its fingers together.
XMup0 up_source gate0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 ad=0.70 as=0.70 pd=5.38 ps=5.38
XMup1 up_source gate1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=2 mult=2 ad=0.70 as=0.70 pd=5.38 ps=5.38
XMup2 up_source gate2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=4 mult=4 ad=0.70 as=0.70 pd=5.38 ps=5.38
XMup3 up_source gate3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=8 mult=8 ad=0.70 as=0.70 pd=5.38 ps=5.38

* DOWN REFERENCE LEGS
XMfeed0 down_reference gate0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 ad=0.70 as=0.70 pd=5.38 ps=5.38
XMfeed1 down_reference gate1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=2 mult=2 ad=0.70 as=0.70 pd=5.38 ps=5.38
XMfeed2 down_reference gate2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=4 mult=4 ad=0.70 as=0.70 pd=5.38 ps=5.38
XMfeed3 down_reference gate3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 m=8 mult=8 ad=0.70 as=0.70 pd=5.38 ps=5.38

* DOWN MIRROR
* gm/ID near 25 at 2 nA, L = 8 um for output resistance
XMdown_diode down_reference down_reference vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdown down_sink down_reference vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STEERING SWITCHES
XMup_on hold up_bar up_source vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMup_off dump up up_source vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdown_on hold down down_sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdown_off dump down_bar down_sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* DUMP FOLLOWER
* The off branches run into dump, which tracks hold, so the source nodes barely move when the
* current is steered and little charge is shared with hold. The tail is twice the step current,
* so the follower can always absorb the one unbalanced branch.
XMtail follower_tail down_reference vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_in follower_mirror hold follower_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfollow_out dump dump follower_tail vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_diode follower_mirror follower_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_out dump follower_mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESET PATH
* one 20 MOhm xhigh poly strip (7.4 kOhm/um at w = 0.35 um)
XRpreset vpreset preset_end vss sky130_fd_pr__res_xhigh_po_0p35 l=2710
XMpreset_n hold preset preset_end vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpreset_p hold preset_bar preset_end vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* START-UP CLAMP
* The ring's follower output steps up by about 0.65 V when the oscillator's bias line comes up,
* 60 to 90 us after the supply, and Cc couples 0.68 of that onto hold. Through 20 MOhm that put u
* 0.37 V above vpreset. A transmission gate therefore ties hold to vpreset from the start of the
* ramp until timer, charged by one 1 nA finger, passes an nfet threshold at about 0.33 ms (tt).
* 0.7 pF, about 0.3 ms to 0.45 V at 1 nA
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19
* one reference finger
XMtimer timer ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 ad=0.70 as=0.70 pd=5.38 ps=5.38
* XMrearm empties timer while the supply is down, so the clamp holds again after a dip. Its gate
* and well are on vdd, so it conducts only once vdd falls a threshold below timer, and with the
* supply up it is off and takes nothing from the 1 nA finger.
* lvt at 2 x 0.35 um, because a standard pfet passes only 1 pA at 0.1 V at ss, 0 C (this one
* 270 pA), and a narrower one left 15 to 21 mV on timer after 10 ms off at ss_cold
XMrearm vss vdd timer vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* early is high until the timer nfet sinks more than one 1 nA finger, and follows the ramp on 50 fF
XMearly_n early timer vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMearly_p early ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 ad=0.70 as=0.70 pd=5.38 ps=5.38
XCearly vdd early sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* late is early inverted, the same two fingers, for the pfet of the gate
XMlate_n late early vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlate_p late ibias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=2 ad=0.70 as=0.70 pd=5.38 ps=5.38
* L = 0.5 um for low leakage once off, when both gates are driven past the hold range
XMclamp_n hold early vpreset vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMclamp_p hold late vpreset vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* HOLD CAPACITOR
* 0.2 pF, top plate on hold. With Cc it makes 4.9 pF, which sets the step and the preset time
* constant, and the share that Cc takes of it sets the dither at u.
XChold hold vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* WIRE ESTIMATES
* hold runs to the buffer input and to Cc in the oscillator
Cw_hold hold vss 20f
* reference line to eight leg gates through the select gates
Cw_bias ibias vss 10f
* dump joins both off switches and the follower
Cw_dump dump vss 5f
Cw_early early vss 5f
Cw_late late vss 5f

.ends charge_pump
