* golref delay generator

.subckt golref_delay avdd vss ib go osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b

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

* trim complements, shared by both strings
XNTC0 trim_b0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPTC0 trim_b0 trim0 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNTC1 trim_b1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPTC1 trim_b1 trim1 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNTC2 trim_b2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPTC2 trim_b2 trim2 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNTC3 trim_b3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPTC3 trim_b3 trim3 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNTC4 trim_b4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPTC4 trim_b4 trim4 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNTC5 trim_b5 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPTC5 trim_b5 trim5 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* one-shot a

* arm delay, rises about 1.5 ns after the start and falls at once
* The delay gives the comparator input time to reset between one-shots, and it is
* part of t in both modes.
XRDa go arm_a vss rppd w=0.5u l=38.5u b=0
XCDa arm_a vss cap_cmim w=8.16u l=8.16u
XNDRa arm_a go_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNHa hold_a arm_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPHa hold_a arm_a avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSa step_a hold_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSa step_a hold_a avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to vss while idle
XNRa ramp_a hold_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ramp capacitors, 0.4 pF stepped and 0.6 pF to vss
* step_a rises at the start, so the ramp falls from 0.4 avdd and the trim switches stay
* below 0.4 avdd, where an NMOS alone conducts at every corner.
XCTa step_a ramp_a cap_cmim w=16.33u l=16.33u
XCFa ramp_a vss cap_cmim w=20u l=20u

* trim string, shorted bits by NMOS
XRBa ramp_a sa0 vss rppd w=0.5u l=60.2u b=0
XRTa0 sa0 sa1 vss rppd w=0.5u l=9.46u b=0
XNTa0 sa0 trim_b0 sa1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTa1 sa1 sa2 vss rppd w=0.5u l=18.92u b=0
XNTa1 sa1 trim_b1 sa2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTa2 sa2 sa3 vss rppd w=0.5u l=37.83u b=0
XNTa2 sa2 trim_b2 sa3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTa3 sa3 sa4 vss rppd w=0.5u l=75.75u b=0
XNTa3 sa3 trim_b3 sa4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTa4 sa4 sa5 vss rppd w=0.5u l=151.5u b=0
XNTa4 sa4 trim_b4 sa5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTa5 sa5 vss vss rppd w=0.5u l=303.0u b=0
XNTa5 sa5 trim_b5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* connect the comparator after the step
XNKa ramp_a step_a sense vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* one-shot b

* arm delay, rises about 1.5 ns after the start and falls at once
* The delay gives the comparator input time to reset between one-shots, and it is
* part of t in both modes.
XRDb run_b arm_b vss rppd w=0.5u l=38.5u b=0
XCDb arm_b vss cap_cmim w=8.16u l=8.16u
XNDRb arm_b go vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNHb hold_b arm_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPHb hold_b arm_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNSb step_b hold_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPSb step_b hold_b avdd avdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset to vss while idle
XNRb ramp_b hold_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ramp capacitors, 0.4 pF stepped and 0.6 pF to vss
* step_b rises at the start, so the ramp falls from 0.4 avdd and the trim switches stay
* below 0.4 avdd, where an NMOS alone conducts at every corner.
XCTb step_b ramp_b cap_cmim w=16.33u l=16.33u
XCFb ramp_b vss cap_cmim w=20u l=20u

* trim string, shorted bits by NMOS
XRBb ramp_b sb0 vss rppd w=0.5u l=60.2u b=0
XRTb0 sb0 sb1 vss rppd w=0.5u l=9.46u b=0
XNTb0 sb0 trim_b0 sb1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTb1 sb1 sb2 vss rppd w=0.5u l=18.92u b=0
XNTb1 sb1 trim_b1 sb2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTb2 sb2 sb3 vss rppd w=0.5u l=37.83u b=0
XNTb2 sb2 trim_b2 sb3 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTb3 sb3 sb4 vss rppd w=0.5u l=75.75u b=0
XNTb3 sb3 trim_b3 sb4 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTb4 sb4 sb5 vss rppd w=0.5u l=151.5u b=0
XNTb4 sb4 trim_b4 sb5 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRTb5 sb5 vss vss rppd w=0.5u l=303.0u b=0
XNTb5 sb5 trim_b5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* connect the comparator after the step
XNKb ramp_b step_b sense vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator input and output reset between one-shots
* The input is reset to the ramp's starting level, so it adds no charge to the ramp when it
* is connected. One gate for both one-shots keeps the reset alike for each.
XNI1 idle step_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNI2 idle step_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI1 ix step_a avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPI2 idle step_b ix avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNRS sense idle start vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRO below idle vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold, 0.15 avdd, and the ramp's starting level, 0.4 avdd
XRH avdd start vss rppd w=0.5u l=1153u b=0
XRM start thr vss rppd w=0.5u l=480.5u b=0
XRL thr vss vss rppd w=0.5u l=288u b=0
XCH thr vss cap_cmim w=8.16u l=8.16u
XCS start vss cap_cmim w=8.16u l=8.16u

* comparator bias, 1 uA from the bench's current
* An rppd from avdd set the current before, and t then moved 1.1 to 1.3% over the supply range.
XPBI ib ib avdd avdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator, one for both one-shots so that their offsets cannot differ
* The second stage copies the mirror and half the tail current, so it trips with both
* inputs equal and the threshold does not move with the first stage's gain.
XPCT tail ib avdd avdd sg13_lv_pmos w=13.2u l=1u ng=1 as=4.49p ad=4.49p ps=27.08u pd=27.08u
XPC1 mir sense tail avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPC2 out thr tail avdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNC1 mir mir vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNC2 out mir vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNC3 below out vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPC3 below ib avdd avdd sg13_lv_pmos w=6.6u l=1u ng=1 as=2.24p ad=2.24p ps=13.88u pd=13.88u
XNCO below_b below vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCO below_b below avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* done while timing and below the threshold
XPO1a oxa below_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO2a done_a hold_a oxa avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO1a done_a below_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO2a done_a hold_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPO1b oxb below_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPO2b done_b hold_b oxb avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO1b done_b below_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO2b done_b hold_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads, short local routes
Cws sense vss 5f
Cwa done_a vss 20f
Cwb done_b vss 20f

.ends golref_delay
