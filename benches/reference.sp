* golref equivalent reference

.include $ROOT/spice/golref_int1.spice

* Supplies and bias
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Ibias avdd ibias 1u
XBIAS avdd vss ibias ib_ota1 ib_ota2 ib_delay golref_bias
XVCM avdd vss vcm golref_vcm

* Clock, forced bit and reset
* The bit is high in odd cycles and changes 50 ns after clk rise, well before phi2.
Vclk clk_s 0 PULSE(0 {dvdd} 0 2n 2n 498n 1u)
Rclk clk_s clk 50
Vbit bit_s 0 PULSE(0 {dvdd} 1.05u 2n 2n 998n 2u)
Rbit bit_s bit 1k
Vosc osc_s 0 0
Rosc osc_s osc 1k
Vclr clr_s 0 PWL(0 {dvdd} 0.998u {dvdd} 1u 0)
Vclrb clr_b_s 0 PWL(0 0 0.998u 0 1u {dvdd})
Rclr clr_s clr 1k
Rclrb clr_b_s clr_b 1k

* Trim code of the delay generator
.param trim_code=32
Vtrim0 trim0_s 0 {dvdd*(floor(trim_code/1) - 2*floor(trim_code/2))}
Rtrim0 trim0_s trim0 1k
Vtrim1 trim1_s 0 {dvdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Rtrim1 trim1_s trim1 1k
Vtrim2 trim2_s 0 {dvdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
Rtrim2 trim2_s trim2 1k
Vtrim3 trim3_s 0 {dvdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
Rtrim3 trim3_s trim3 1k
Vtrim4 trim4_s 0 {dvdd*(floor(trim_code/16) - 2*floor(trim_code/32))}
Rtrim4 trim4_s trim4 1k
Vtrim5 trim5_s 0 {dvdd*(floor(trim_code/32) - 2*floor(trim_code/64))}
Rtrim5 trim5_s trim5 1k

* Phases and discharge time
XPH dvdd vss clk bit osc done_a done_b p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb tick golref_phases
XDLY avdd vss tick osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b golref_delay

* Input
* Shorted in cycles 1 and 2, vin_known in cycle 3, changed in phi2 of cycle 2.
.param vin_known=0.5
.csparam vin_known={vin_known}
Vinp vinp_s 0 PWL(0 {vdd/2} 2.7u {vdd/2} 2.702u {vdd/2 + vin_known/2})
Vinn vinn_s 0 PWL(0 {vdd/2} 2.7u {vdd/2} 2.702u {vdd/2 - vin_known/2})
Rinp vinp_s vinp 500
Rinn vinn_s vinn 500

XINT1 avdd vss vinp vinn u1p u1n ib_ota1 vcm p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb clr clr_b golref_int1

* Next stages
* C_S2 (5 units) and one comparator sum unit a side as kit capacitors, because the real INT2
* and comparator cost several CPU minutes here and move no charge into INT1.
XLP1 u1p vss cap_cmim w=8.11u l=8.11u
XLP2 u1p vss cap_cmim w=8.11u l=8.11u
XLP3 u1p vss cap_cmim w=8.11u l=8.11u
XLP4 u1p vss cap_cmim w=8.11u l=8.11u
XLP5 u1p vss cap_cmim w=8.11u l=8.11u
XLP6 u1p vss cap_cmim w=8.11u l=8.11u
XLN1 u1n vss cap_cmim w=8.11u l=8.11u
XLN2 u1n vss cap_cmim w=8.11u l=8.11u
XLN3 u1n vss cap_cmim w=8.11u l=8.11u
XLN4 u1n vss cap_cmim w=8.11u l=8.11u
XLN5 u1n vss cap_cmim w=8.11u l=8.11u
XLN6 u1n vss cap_cmim w=8.11u l=8.11u

* Integration settings
* Damped trapezoidal steps, because gear read Vref_eq 0.15% low and plain trap stalled at a few
* clock edges. chgtol is cut from 10 fC, which let single cycles err by 1 fC (0.3 mV of u1).
* 10 Gohm shunts give the floating switched-capacitor nodes a DC level. Without them the
* operating point failed in 29 of 30 mismatch samples at slow, and the one that ran read the
* input charge 7% low.
.option method=trap xmu=0.4 chgtol=1e-16 rshunt=1e10

.control
set num_threads=1
tran 50n 4.45u

* Sample u1 in phi1 of cycles 1 to 4
let u = v(u1p) - v(u1n)
meas tran u1 find u at=1.4u
meas tran u2 find u at=2.4u
meas tran u3 find u at=3.4u
meas tran u4 find u at=4.4u

* Separate DAC and input steps
let step_one = u2 - u1
let step_zero = u3 - u2
let step_one_in = u4 - u3
let dac_step = (step_zero - step_one) / 2
let input_step = step_one_in - step_one
let vref_v = vin_known * dac_step / input_step
print vref_v
print dac_step input_step

* Check every left plate as the precharge ends
meas tran plate_a find v(xint1.xdac.lefta) when v(pre_b)=0.2 rise=1 td=3.9u
meas tran plate_b find v(xint1.xdac.leftb) when v(pre_b)=0.2 rise=1 td=3.9u
meas tran plate_c find v(xint1.xdac.leftc) when v(pre_b)=0.2 rise=1 td=3.9u
meas tran plate_z find v(xint1.xdac.leftz) when v(pre_b)=0.2 rise=1 td=3.9u
compose plates values $&plate_a $&plate_b $&plate_c $&plate_z
let precharge_min_v = vecmin(plates)
print precharge_min_v

* Report t of the last cycle
meas tran dc_width trig v(dc) val=0.5 rise=1 td=3u targ v(dc) val=0.5 fall=1 td=3u
if dc_width > 0
  let t_ns = dc_width * 1e9
  print t_ns
end
.endc

.end
