* golref start-up
.include $ROOT/spice/golref_int1.spice
.include $ROOT/spice/golref_int2.spice
.include $ROOT/spice/golref.spice
.include $ROOT/spice/golref_logic.spice

* supplies ramp in 1 us through their wiring resistance
Vavdd avdd_src 0 pwl(0 0 1u {vdd})
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 pwl(0 0 1u {dvdd})
Rdvdd dvdd_src dvdd 1

* input at the common mode, 1 kohm sources
Vin_p inp_src 0 pwl(0 0 1u {vdd/2})
Vin_n inn_src 0 pwl(0 0 1u {vdd/2})
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

* bench bias current and clock from the start
Ibias avdd ibias 1u
Vclk clk_src 0 pulse(0 {dvdd} 0 2n 2n 498n 1u)
Rclk clk_src clk 50

* controller held in reset
* rst_n stays low, so the controller's outputs are its reset values (code 0, osc low, clr high).
* They are applied through the controller's own output buffers.
Vlow low 0 0
Vhigh high 0 pwl(0 0 1u {dvdd})
Xdrv dvdd 0 low low low low low low low high low low low
+ trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b frame cal_done cal_error golref_drivers

Xcore avdd dvdd 0 vinp vinn ibias clk bit tick trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b
+ golref_core

* next stage on the outputs, on a supply of its own
Vload load_vdd 0 pwl(0 0 1u {dvdd})
Xbit_load bit_buf bit load_vdd 0 sg13g2_inv_1
Xframe_load frame_buf frame load_vdd 0 sg13g2_inv_1

* Damped trapezoidal steps, as in the reference deck.
.options method=trap xmu=0.4 chgtol=1e-16
.save v(avdd) v(xcore.u1p) v(xcore.u1n) v(xcore.u2p) v(xcore.u2n)
.control
tran 50n 25u
* common-mode error of each amplifier against avdd/2
let err1 = abs((v(xcore.u1p) + v(xcore.u1n)) / 2 - v(avdd) / 2)
let err2 = abs((v(xcore.u2p) + v(xcore.u2n)) / 2 - v(avdd) / 2)
* last end of phi1 at which either error is above 10 mV
let settle = 0
let k = 1
while k < 25
  let at = k * 1u + 0.45u
  meas tran e1_at find err1 at=$&at
  meas tran e2_at find err2 at=$&at
  if e1_at > 0.01
    let settle = at
  end
  if e2_at > 0.01
    let settle = at
  end
  let k = k + 1
end
let settle_us = settle * 1e6
print settle_us
meas tran cm1_end_mv find err1 at=24.45u
meas tran cm2_end_mv find err2 at=24.45u
let cm1_final_mv = cm1_end_mv * 1e3
let cm2_final_mv = cm2_end_mv * 1e3
print cm1_final_mv cm2_final_mv
.endc
.end
