* golref converter

* analog core, timing and phases
.subckt golref_core avdd dvdd vss vinp vinn ibias clk bit tick trim0 trim1 trim2 trim3 trim4 trim5 osc
+ clr clr_b

Xbias avdd vss ibias ib_ota1 ib_ota2 ib_delay golref_bias
Xvcm avdd vss vcm golref_vcm

Xint1 avdd vss vinp vinn u1p u1n ib_ota1 vcm p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb clr clr_b golref_int1

Xint2 avdd vss u1p u1n u2p u2n ib_ota2 vcm p1 p1b p1a p1ab p2 p2b clr clr_b golref_int2

Xcmp avdd vss u1p u1n u2p u2n vcm p1 p1b p2 p2b pre_b bit bitb golref_comparator

Xdelay avdd vss ib_delay tick osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b golref_delay
Xphases dvdd vss clk bit osc done_a done_b p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb tick golref_phases

.ends golref_core

* converter with its controller
.subckt golref avdd dvdd vss vinp vinn ibias clk rst_n trim_load trim_in0 trim_in1 trim_in2 trim_in3
+ trim_in4 trim_in5 bit frame cal_done cal_error trim0 trim1 trim2 trim3 trim4 trim5

Xcore avdd dvdd vss vinp vinn ibias clk bit tick trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b
+ golref_core
Xlogic dvdd vss clk rst_n trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 tick
+ trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b frame cal_done cal_error golref_logic

.ends golref
