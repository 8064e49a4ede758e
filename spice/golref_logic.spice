* golref logic level

.subckt golref_logic dvdd vss clk rst_n trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5
+ tick trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b frame cal_done cal_error

* input bridges at half the logic supply
aadc [clk rst_n trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 tick]
+ [clk_d rst_n_d trim_load_d trim_in0_d trim_in1_d trim_in2_d trim_in3_d trim_in4_d trim_in5_d tick_d]
+ logic_in
.model logic_in adc_bridge in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p

* controller, compiled by make into build/
actrl [clk_d rst_n_d trim_load_d trim_in0_d trim_in1_d trim_in2_d trim_in3_d trim_in4_d trim_in5_d tick_d]
+ [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d osc_d clr_d frame_d cal_done_d cal_error_d] null
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/golref_ctrl.vvp"] delay=10p

* output bridges, 200 ps edges into the kit buffers
adac [trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d osc_d clr_d frame_d cal_done_d cal_error_d]
+ [trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a osc_a clr_a frame_a cal_done_a cal_error_a]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={dvdd} t_rise=200p t_fall=200p

* output buffers
Xdrv dvdd vss trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a osc_a clr_a frame_a cal_done_a cal_error_a
+ trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b frame cal_done cal_error golref_drivers

.ends golref_logic

* controller output buffers
.subckt golref_drivers dvdd vss trim0_a trim1_a trim2_a trim3_a trim4_a trim5_a osc_a clr_a frame_a
+ cal_done_a cal_error_a trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b frame cal_done cal_error

Xbt0 trim0 trim0_a dvdd vss sg13g2_buf_2
Xbt1 trim1 trim1_a dvdd vss sg13g2_buf_2
Xbt2 trim2 trim2_a dvdd vss sg13g2_buf_2
Xbt3 trim3 trim3_a dvdd vss sg13g2_buf_2
Xbt4 trim4 trim4_a dvdd vss sg13g2_buf_2
Xbt5 trim5 trim5_a dvdd vss sg13g2_buf_2
Xbosc osc osc_a dvdd vss sg13g2_buf_2
Xbclr clr clr_a dvdd vss sg13g2_buf_4
Xbclrb clr_b clr_a dvdd vss sg13g2_inv_4
Xbframe frame frame_a dvdd vss sg13g2_buf_1
Xbdone cal_done cal_done_a dvdd vss sg13g2_buf_1
Xberr cal_error cal_error_a dvdd vss sg13g2_buf_1

* wire loads
Cwt0 trim0 vss 20f
Cwt1 trim1 vss 20f
Cwt2 trim2 vss 20f
Cwt3 trim3 vss 20f
Cwt4 trim4 vss 20f
Cwt5 trim5 vss 20f
Cwosc osc vss 20f
Cwclr clr vss 50f
Cwclrb clr_b vss 50f

.ends golref_drivers
