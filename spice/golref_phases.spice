* golref phase generator

.subckt golref_phases dvdd vss clk bit osc done_a done_b p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb tick

* clock input
Xck ck clk dvdd vss sg13g2_buf_2

* delayed clocks, 5 ns a stage
* Each stage is an RC between two inverters, so its delay tracks rppd and cap_cmim instead of the
* gate delay, which spreads over 2:1 across the corners.
Xd1i d1i ck dvdd vss sg13g2_inv_1
XRd1 d1i d1m vss rppd w=0.5u l=60u b=0
XCd1a d1m vss cap_cmim w=8.16u l=8.16u
XCd1b d1m vss cap_cmim w=8.16u l=8.16u
Xd1o ck_d5 d1m dvdd vss sg13g2_inv_1

Xd2i d2i ck_d5 dvdd vss sg13g2_inv_1
XRd2 d2i d2m vss rppd w=0.5u l=60u b=0
XCd2a d2m vss cap_cmim w=8.16u l=8.16u
XCd2b d2m vss cap_cmim w=8.16u l=8.16u
Xd2o ck_d10 d2m dvdd vss sg13g2_inv_1

Xd3i d3i ck_d10 dvdd vss sg13g2_inv_1
XRd3 d3i d3m vss rppd w=0.5u l=60u b=0
XCd3a d3m vss cap_cmim w=8.16u l=8.16u
XCd3b d3m vss cap_cmim w=8.16u l=8.16u
Xd3o ck_d15 d3m dvdd vss sg13g2_inv_1

Xd4i d4i ck_d15 dvdd vss sg13g2_inv_1
XRd4 d4i d4m vss rppd w=0.5u l=60u b=0
XCd4a d4m vss cap_cmim w=8.16u l=8.16u
XCd4b d4m vss cap_cmim w=8.16u l=8.16u
Xd4o ck_d20 d4m dvdd vss sg13g2_inv_1

* 10 ns stage
Xd5i d5i ck_d20 dvdd vss sg13g2_inv_1
XRd5 d5i d5m vss rppd w=0.5u l=120u b=0
XCd5a d5m vss cap_cmim w=8.16u l=8.16u
XCd5b d5m vss cap_cmim w=8.16u l=8.16u
Xd5o ck_d30 d5m dvdd vss sg13g2_inv_1

* phi1, phi1 advanced and phi2
Xp1g p1_n ck_d5 ck_d10 dvdd vss sg13g2_nand2_1
Xp1d p1 p1_n dvdd vss sg13g2_inv_4
Xp1bd p1b p1 dvdd vss sg13g2_inv_4
Xp1ag p1a_n ck ck_d10 dvdd vss sg13g2_nand2_1
Xp1ad p1a p1a_n dvdd vss sg13g2_inv_4
Xp1abd p1ab p1a dvdd vss sg13g2_inv_4
Xp2g p2_r ck ck_d15 dvdd vss sg13g2_nor2_1
Xp2d p2 p2_r dvdd vss sg13g2_buf_4
Xp2bd p2b p2 dvdd vss sg13g2_inv_4

* precharge, open from clk rise + 15 ns to phi2
Xpre pre_b ck_d15 dvdd vss sg13g2_buf_8

* polarity steering
Xbitn bit_n bit dvdd vss sg13g2_inv_1
Xxpg xp_n p2_r bit dvdd vss sg13g2_nand2_1
Xxpd xp xp_n dvdd vss sg13g2_inv_4
Xxpbd xpb xp dvdd vss sg13g2_inv_4
Xxng xn_n p2_r bit_n dvdd vss sg13g2_nand2_1
Xxnd xn xn_n dvdd vss sg13g2_inv_4
Xxnbd xnb xn dvdd vss sg13g2_inv_4

* start and stop of phi_dc
Xoscn osc_n osc dvdd vss sg13g2_inv_1
Xd20n ck_d20_n ck_d20 dvdd vss sg13g2_inv_1
Xkick kick ck_d20_n ck_d30 osc dvdd vss sg13g2_nor3_1
Xidle idle ck osc dvdd vss sg13g2_nor2_1
Xstart start done_b kick dvdd vss sg13g2_or2_1
Xstop stop done_a idle dvdd vss sg13g2_or2_1

* matched 3 ns delays
* The delay lets rp open before dc. Start and stop take identical paths, so that in oscillator
* mode each half period equals the one-shot dc width.
Xsti sti start dvdd vss sg13g2_inv_1
XRst sti stm vss rppd w=0.5u l=36u b=0
XCsta stm vss cap_cmim w=8.16u l=8.16u
XCstb stm vss cap_cmim w=8.16u l=8.16u
Xsto start_d stm dvdd vss sg13g2_inv_1
Xspi spi stop dvdd vss sg13g2_inv_1
XRsp spi spm vss rppd w=0.5u l=36u b=0
XCspa spm vss cap_cmim w=8.16u l=8.16u
XCspb spm vss cap_cmim w=8.16u l=8.16u
Xspo stop_d spm dvdd vss sg13g2_inv_1

* phi_dc latch and emitter-switch drivers
* buf_8 drives about 1 pF in 1 ns, five times the switch gates of the DAC core
Xlq q stop_d qb dvdd vss sg13g2_nor2_1
Xlqb qb start_d q dvdd vss sg13g2_nor2_1
Xdcp dc_p q dvdd vss sg13g2_buf_2
Xdcd dc dc_p dvdd vss sg13g2_buf_8
Xdcbp dcb_p qb dvdd vss sg13g2_buf_2
Xdcbd dc_b dcb_p dvdd vss sg13g2_buf_8
Xtick tick q dvdd vss sg13g2_buf_1

* right plates, from phi1 until the end of phi_dc
Xwn ck_d30_n ck_d30 dvdd vss sg13g2_inv_1
Xwg w ck_d10 ck_d30_n dvdd vss sg13g2_and2_1
Xwq wq w q dvdd vss sg13g2_or2_1
Xdan done_a_n done_a dvdd vss sg13g2_inv_1
Xrpg rp_r wq done_a_n ck osc_n dvdd vss sg13g2_and4_1
Xrpd rp rp_r dvdd vss sg13g2_buf_8
Xrpbd rp_b rp dvdd vss sg13g2_inv_4

* wire loads, about 1 mm of route to the DAC core
Cwp1 p1 vss 50f
Cwp1b p1b vss 50f
Cwp1a p1a vss 50f
Cwp1ab p1ab vss 50f
Cwp2 p2 vss 50f
Cwp2b p2b vss 50f
Cwpre pre_b vss 50f
Cwrp rp vss 50f
Cwrpb rp_b vss 50f
Cwdc dc vss 50f
Cwdcb dc_b vss 50f
Cwxp xp vss 50f
Cwxpb xpb vss 50f
Cwxn xn vss 50f
Cwxnb xnb vss 50f
Cwtick tick vss 20f

.ends golref_phases
