* golref delay generator

.subckt golref_delay avdd vss go osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b

* split the start into its two one-shots
* go is high while one-shot a times. One-shot b times while go is low, in oscillator mode only.
XPGI go_b go avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGI go_b go vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPGJ go_a go_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNGJ go_a go_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim complements
XPI0 trimb0 trim0 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI0 trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI1 trimb1 trim1 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI1 trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI2 trimb2 trim2 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI2 trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI3 trimb3 trim3 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI3 trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI4 trimb4 trim4 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI4 trimb4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPI5 trimb5 trim5 avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNI5 trimb5 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* one-shot a

* start gate
XPG1a startb_a go_a avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPG2a startb_a avdd avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG1a startb_a go_a nand_a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG2a nand_a avdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* complementary drive of the RC network
* Both drivers are sized alike so that the two edges into C1 and C2 coincide.
XPD1a run_a startb_a avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND1a run_a startb_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD2a runb_a run_a avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND2a runb_a run_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim string, 8.6 kOhm a code at typical
* The segments sit at the drive end, so that a shorted segment's substrate capacitance is
* driven instead of loading vp_a. Their lengths come from the simulated bit weights and
* not from 2^k, because each segment's own capacitance adds to its weight. The PMOS of
* each switch carries the current near avdd.

* trim bit 5, shorted when 0
XRTa5 run_a ra_5 vss rppd w=0.5u l=488.5u b=0
XNSa5 run_a trimb5 ra_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSa5 run_a trim5 ra_5 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 4, shorted when 0
XRTa4 ra_5 ra_4 vss rppd w=0.5u l=264.2u b=0
XNSa4 ra_5 trimb4 ra_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSa4 ra_5 trim4 ra_4 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 3, shorted when 0
XRTa3 ra_4 ra_3 vss rppd w=0.5u l=134.7u b=0
XNSa3 ra_4 trimb3 ra_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSa3 ra_4 trim3 ra_3 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 2, shorted when 0
XRTa2 ra_3 ra_2 vss rppd w=0.5u l=70.0u b=0
XNSa2 ra_3 trimb2 ra_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSa2 ra_3 trim2 ra_2 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 1, shorted when 0
XRTa1 ra_2 ra_1 vss rppd w=0.5u l=37.46u b=0
XNSa1 ra_2 trimb1 ra_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSa1 ra_2 trim1 ra_1 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 0, shorted when 0
XRTa0 ra_1 ra_0 vss rppd w=0.5u l=19.97u b=0
XNSa0 ra_1 trimb0 ra_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSa0 ra_1 trim0 ra_0 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* base resistor, sets t(0) near 40 ns
XRBa ra_0 vp_a vss rppd w=0.5u l=125u b=0

* timing capacitors, 3 units each
* C1 is driven from the complement and C2 sits across the string, as in the modified RC
* poly-phase filter. Equal C1 and C2 cancel the step at the start edge, so vp_a ramps from vss.
XC1a0 vp_a runb_a cap_cmim w=8.16u l=8.16u
XC1a1 vp_a runb_a cap_cmim w=8.16u l=8.16u
XC1a2 vp_a runb_a cap_cmim w=8.16u l=8.16u
XC2a0 run_a vp_a cap_cmim w=8.16u l=8.16u
XC2a1 run_a vp_a cap_cmim w=8.16u l=8.16u
XC2a2 run_a vp_a cap_cmim w=8.16u l=8.16u

* reset to vss while idle
XNRa vp_a runb_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inverter comparator
* L = 0.5 um limits the crossover current during the slow ramp. The 4:1 width ratio puts the
* threshold near avdd/2.
XPCa cmp_a vp_a avdd avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCa cmp_a vp_a vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch, pulls vp_a to avdd until the reset
* The feedback is taken two inverters after the trip, so it cannot move the trip point.
XPL1a latch_a done1_a avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPL2a vp_a runb_a latch_a avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
XPO1a doneb_a cmp_a avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO1a doneb_a cmp_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPO2a done1_a doneb_a avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO2a done1_a doneb_a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPO3a done_a done1_a avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO3a done_a done1_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, short local routes
Cwa1 vp_a vss 5f
Cwa2 done_a vss 20f

* one-shot b, enabled by osc through a start gate that matches that of one-shot a

* start gate
XPG1b startb_b go_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPG2b startb_b osc avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG1b startb_b go_b nand_b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNG2b nand_b osc vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* complementary drive of the RC network
XPD1b run_b startb_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND1b run_b startb_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPD2b runb_b run_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XND2b runb_b run_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim string, 8.6 kOhm a code at typical

* trim bit 5, shorted when 0
XRTb5 run_b rb_5 vss rppd w=0.5u l=488.5u b=0
XNSb5 run_b trimb5 rb_5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSb5 run_b trim5 rb_5 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 4, shorted when 0
XRTb4 rb_5 rb_4 vss rppd w=0.5u l=264.2u b=0
XNSb4 rb_5 trimb4 rb_4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSb4 rb_5 trim4 rb_4 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 3, shorted when 0
XRTb3 rb_4 rb_3 vss rppd w=0.5u l=134.7u b=0
XNSb3 rb_4 trimb3 rb_3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSb3 rb_4 trim3 rb_3 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 2, shorted when 0
XRTb2 rb_3 rb_2 vss rppd w=0.5u l=70.0u b=0
XNSb2 rb_3 trimb2 rb_2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSb2 rb_3 trim2 rb_2 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 1, shorted when 0
XRTb1 rb_2 rb_1 vss rppd w=0.5u l=37.46u b=0
XNSb1 rb_2 trimb1 rb_1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSb1 rb_2 trim1 rb_1 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* trim bit 0, shorted when 0
XRTb0 rb_1 rb_0 vss rppd w=0.5u l=19.97u b=0
XNSb0 rb_1 trimb0 rb_0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPSb0 rb_1 trim0 rb_0 avdd sg13_lv_pmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=6.68u pd=6.68u

* base resistor, sets t(0) near 40 ns
XRBb rb_0 vp_b vss rppd w=0.5u l=125u b=0

* timing capacitors, 3 units each
XC1b0 vp_b runb_b cap_cmim w=8.16u l=8.16u
XC1b1 vp_b runb_b cap_cmim w=8.16u l=8.16u
XC1b2 vp_b runb_b cap_cmim w=8.16u l=8.16u
XC2b0 run_b vp_b cap_cmim w=8.16u l=8.16u
XC2b1 run_b vp_b cap_cmim w=8.16u l=8.16u
XC2b2 run_b vp_b cap_cmim w=8.16u l=8.16u

* reset to vss while idle
XNRb vp_b runb_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* inverter comparator
XPCb cmp_b vp_b avdd avdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNCb cmp_b vp_b vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch, pulls vp_b to avdd until the reset
XPL1b latch_b done1_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPL2b vp_b runb_b latch_b avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
XPO1b doneb_b cmp_b avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNO1b doneb_b cmp_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPO2b done1_b doneb_b avdd avdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNO2b done1_b doneb_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPO3b done_b done1_b avdd avdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO3b done_b done1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads, short local routes
Cwb1 vp_b vss 5f
Cwb2 done_b vss 20f

.ends golref_delay
