* golref delay generator

.subckt golref_delay avdd vss go osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b

* start signals
* One-shot a runs while go is high. One-shot b runs while go is low, in oscillator mode only.
XNGB go_b go vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPGB go_b go avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNOB osc_b osc vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPOB osc_b osc avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSB1 run_b go vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNSB2 run_b osc_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPSB1 sbx go avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSB2 run_b osc_b sbx avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* one-shot a

* arm delay, rises about 1.5 ns after the start and falls at once
* The delay gives the comparator input time to reset between one-shots, and it is
* part of t in both modes.
XRDa go arm_a vss rppd w=0.5u l=38.5u b=0
XCDa arm_a vss cap_cmim w=8.16u l=8.16u
XNDRa arm_a go_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA1a hold_a arm_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPA1a hold_a arm_a avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA2a timing_a hold_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPA2a timing_a hold_a avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA3a step_a timing_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPA3a step_a timing_a avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to avdd while idle
XPRa ramp_a timing_a avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ramp capacitors, 0.4 pF stepped and 0.6 pF to avdd
* step_a falls at the start, so the ramp begins at 0.6 avdd and the trim switches stay
* above 0.6 avdd, where a PMOS alone conducts at every corner.
XCTa ramp_a step_a cap_cmim w=16.33u l=16.33u
XCFa avdd ramp_a cap_cmim w=20u l=20u

* trim string, shorted bits by PMOS
XRTa5 avdd sa5 vss rppd w=0.5u l=303.0u b=0
XPTa5 avdd trim5 sa5 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTa4 sa5 sa4 vss rppd w=0.5u l=151.5u b=0
XPTa4 sa5 trim4 sa4 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTa3 sa4 sa3 vss rppd w=0.5u l=75.75u b=0
XPTa3 sa4 trim3 sa3 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTa2 sa3 sa2 vss rppd w=0.5u l=37.83u b=0
XPTa2 sa3 trim2 sa2 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTa1 sa2 sa1 vss rppd w=0.5u l=18.92u b=0
XPTa1 sa2 trim1 sa1 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTa0 sa1 sa0 vss rppd w=0.5u l=9.46u b=0
XPTa0 sa1 trim0 sa0 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRBa sa0 ramp_a vss rppd w=0.5u l=57.0u b=0

* connect the comparator after the step
XPSa ramp_a step_a sense avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* one-shot b

* arm delay, rises about 1.5 ns after the start and falls at once
* The delay gives the comparator input time to reset between one-shots, and it is
* part of t in both modes.
XRDb run_b arm_b vss rppd w=0.5u l=38.5u b=0
XCDb arm_b vss cap_cmim w=8.16u l=8.16u
XNDRb arm_b go vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA1b hold_b arm_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPA1b hold_b arm_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA2b timing_b hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPA2b timing_b hold_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNA3b step_b timing_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPA3b step_b timing_b avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to avdd while idle
XPRb ramp_b timing_b avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ramp capacitors, 0.4 pF stepped and 0.6 pF to avdd
* step_b falls at the start, so the ramp begins at 0.6 avdd and the trim switches stay
* above 0.6 avdd, where a PMOS alone conducts at every corner.
XCTb ramp_b step_b cap_cmim w=16.33u l=16.33u
XCFb avdd ramp_b cap_cmim w=20u l=20u

* trim string, shorted bits by PMOS
XRTb5 avdd sb5 vss rppd w=0.5u l=303.0u b=0
XPTb5 avdd trim5 sb5 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTb4 sb5 sb4 vss rppd w=0.5u l=151.5u b=0
XPTb4 sb5 trim4 sb4 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTb3 sb4 sb3 vss rppd w=0.5u l=75.75u b=0
XPTb3 sb4 trim3 sb3 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTb2 sb3 sb2 vss rppd w=0.5u l=37.83u b=0
XPTb2 sb3 trim2 sb2 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTb1 sb2 sb1 vss rppd w=0.5u l=18.92u b=0
XPTb1 sb2 trim1 sb1 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRTb0 sb1 sb0 vss rppd w=0.5u l=9.46u b=0
XPTb0 sb1 trim0 sb0 avdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRBb sb0 ramp_b vss rppd w=0.5u l=57.0u b=0

* connect the comparator after the step
XPSb ramp_b step_b sense avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator input and output reset between one-shots
XPI1 ix timing_a avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPI2 idle timing_b ix avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI1 idle timing_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNI2 idle timing_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNRS sense idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRO out idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold, 0.85 avdd
XRH avdd thr vss rppd w=0.5u l=144u b=0
XRL thr vss vss rppd w=0.5u l=817u b=0
XCH thr vss cap_cmim w=8.16u l=8.16u

* comparator bias, about 2 uA
XRBI avdd bias vss rppd w=0.5u l=770u b=0
XNBI bias bias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator, one for both one-shots so that their offsets cannot differ
* The second stage copies the mirror and half the tail current, so it trips with both
* inputs equal and the threshold does not move with the first stage's gain.
XNC1 mir sense tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNC2 out thr tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC1 mir mir avdd avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPC2 out mir avdd avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNCT tail bias vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPC3 cmp_b out avdd avdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNC3 cmp_b bias vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* done while timing and above the threshold
XPO1a oxa cmp_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO2a done_a step_a oxa avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO1a done_a cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO2a done_a step_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPO1b oxb cmp_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPO2b done_b step_b oxb avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO1b done_b cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO2b done_b step_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads, short local routes
Cws sense vss 5f
Cwa done_a vss 20f
Cwb done_b vss 20f

.ends golref_delay
