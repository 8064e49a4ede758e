* golref equivalent reference

.include $ROOT/spice/golref_int1.spice

* Supplies and bias
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Ibias avdd ibias 1u
XBIAS avdd vss ibias ib_ota1 ib_ota2 ib_delay golref_bias
XVCM avdd vss vcm golref_vcm

* Measured cycles
* Cycles 0 to 5 let the preset common mode settle, because in mismatch samples at slow it lies
* up to about 12 mV from the preset and closes about 30% of the gap a cycle. Cycle 6 carries the
* bit high, cycle 7 the bit low, and cycle 8 the bit high with the known input.
.param first=6
.param vin_known=0.5
.csparam first={first}
.csparam vin_known={vin_known}
.csparam threshold={dvdd/2}

* Clock and forced bit
* The bit is high in even cycles and changes 50 ns after clk rise, well before phi2.
* In oscillator mode clk stays high after its first rise, so the avdd switch stays open while the
* one-shots toggle dc. The one-shot loop does not use clk, and the search reads only its period.
Vclk clk_s 0 PULSE(0 {dvdd} 0 2n 2n {498n + osc_on*10u} {1u + osc_on*20u})
Rclk clk_s clk 50
Vbit bit_s 0 PULSE(0 {dvdd} 50n 2n 2n 998n 2u)
Rbit bit_s bit 1k

* Oscillator mode for the code search
* osc rises just after the first clk edge, once the operating point has reset the phi_dc latch.
.param osc_on=0
Vosc osc_s 0 PWL(0 0 5n 0 7n {osc_on*dvdd})
Rosc osc_s osc 1k

* Hold clr low
* The integrator starts from its preset, so no measured cycle follows a clr release.
Vclr clr_s 0 0
Vclrb clr_b_s 0 {dvdd}
Rclr clr_s clr 1k
Rclrb clr_b_s clr_b 1k

* Trim code of the delay generator
* -1 runs the controller's search below. A code from 0 to 63 is used as it is.
.param trim_code=-1
.param code=32
.csparam trim_code={trim_code}
Vtrim0 trim0_s 0 {dvdd*(floor(code/1) - 2*floor(code/2))}
Rtrim0 trim0_s trim0 1k
Vtrim1 trim1_s 0 {dvdd*(floor(code/2) - 2*floor(code/4))}
Rtrim1 trim1_s trim1 1k
Vtrim2 trim2_s 0 {dvdd*(floor(code/4) - 2*floor(code/8))}
Rtrim2 trim2_s trim2 1k
Vtrim3 trim3_s 0 {dvdd*(floor(code/8) - 2*floor(code/16))}
Rtrim3 trim3_s trim3 1k
Vtrim4 trim4_s 0 {dvdd*(floor(code/16) - 2*floor(code/32))}
Rtrim4 trim4_s trim4 1k
Vtrim5 trim5_s 0 {dvdd*(floor(code/32) - 2*floor(code/64))}
Rtrim5 trim5_s trim5 1k

* Phases and discharge time
XPH dvdd vss clk bit osc done_a done_b p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb tick golref_phases
XDLY avdd vss ib_delay tick osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b golref_delay

* Input
* Shorted until phi2 of the cycle before the last, then vin_known.
Vinp vinp_s 0 PWL(0 {vdd/2} {(first+1.7)*1u} {vdd/2} {(first+1.7)*1u+2n} {vdd/2 + vin_known/2})
Vinn vinn_s 0 PWL(0 {vdd/2} {(first+1.7)*1u} {vdd/2} {(first+1.7)*1u+2n} {vdd/2 - vin_known/2})
Rinp vinp_s vinp 500
Rinn vinn_s vinn 500

XINT1 avdd vss vinp vinn u1p u1n ib_ota1 vcm p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb clr clr_b golref_int1

* Next stages
* C_S2 (5 units) and one comparator sum unit a side as one kit capacitor each, because the real
* INT2 and comparator cost several CPU minutes here and move no charge into INT1.
XLP u1p vss cap_cmim w=19.95u l=19.95u
XLN u1n vss cap_cmim w=19.95u l=19.95u

* Preset the integrator at its charge balance
* The virtual-ground common mode is set by the CB charges and settles over ten to twenty cycles
* from any other start, so it is preset from the supply and temperature. The OTA's outputs and
* common-mode feedback node settle as slowly, and the shorted C_IN plates float at DC.
.param vg_preset=0.667
.param out_preset={vdd/2}
.param cmfb_preset={0.711 + 1.5*(vdd-1.2)}
.csparam supply={vdd}
.ic v(xint1.vgp)={vg_preset} v(xint1.vgn)={vg_preset} v(u1p)={out_preset} v(u1n)={out_preset}
+ v(xint1.cinp)={vdd/2} v(xint1.cinn)={vdd/2} v(xint1.xota.cmfb)={cmfb_preset}

* Start the operating point from the idle phi_dc latch
* The delay and phase generators form a loop through tick, and at slow and -40 C the operating
* point ends in NaN unless it starts near the idle state.
.nodeset v(tick)=0 v(done_a)=0 v(done_b)=0 v(dc)=0

* Read the temperature
Btemp temperature vss V=temper
Rtemp temperature vss 1meg

* Integration settings
* Damped trapezoidal steps, because gear read Vref_eq 0.15% low and plain trap stalled at a few
* clock edges. chgtol is cut from 10 fC, which let single cycles err by 1 fC (0.3 mV of u1).
.option method=trap xmu=0.4 chgtol=1e-16

.control
set num_threads=1
* count target of the controller, a half period of 201.26 ns
let target = 318
let window = 64e-6
let chosen = trim_code
let passes = 0
let settled = 0

* Search the code as the controller does
* Six successive-approximation steps from the top bit keep a bit when the count reaches the
* target. A seventh window keeps the nearer of k and k+1, comparing distances in t.
if chosen < 0
  let kept = 0
  let trial = 32
  let count_low = 0
  let count_high = 0
  let step = 0
  let failed = 0
  let scale = 0
  while step < 7
    alterparam code = $&trial
    alterparam osc_on = 1
    reset
    if scale > 0
      let span = 20e-9 + 3.25 * scale * (8 + trial)
    else
      let span = 30e-9 + 3.3 * (50e-9 + 6.5e-9 * trial)
    end
    save v(tick) v(temperature)
    tran 50n $&span
    let edge_one = -1
    let edge_two = -1
    meas tran edge_one when v(tick)=$&threshold rise=1
    meas tran edge_two when v(tick)=$&threshold rise=2
    if edge_two > edge_one
      let half_period = (edge_two - edge_one) / 2
    else
      let half_period = 1
      let failed = 1
    end
    let count = floor(window / half_period)
    echo "search step $&step code $&trial t $&half_period count $&count"
    if scale = 0
      let scale = 1.1 * half_period / (8 + trial)
    end
    if step < 6
      if count >= target
        let kept = trial
        let count_low = count
      else
        let count_high = count
      end
      if step < 5
        let trial = kept + 2^(4 - step)
      else
        if count >= target
          let trial = kept + 1
        else
          let trial = kept
        end
      end
    else
      if trial = kept
        let count_low = count
      else
        let count_high = count
      end
    end
    let step = step + 1
    if step < 7
      destroy all
    end
  end
  let chosen = kept
  if (target - count_high) * count_low < (count_low - target) * count_high
    let chosen = kept + 1
  end
  if kept = 63
    let failed = 1
  end
  if failed
    echo "search failed: no oscillation or code 63 below the target"
    let chosen = -1
  end
end

* Preset the common mode for the temperature
if chosen >= 0
  if trim_code >= 0
    tran 1n 2n
  end
  let celsius = v(temperature)[0]
  let vg_preset = 0.667 + 0.97 * (supply - 1.2) + 1.5e-3 * (celsius - 27)
  echo "preset at $&celsius C: $&vg_preset V"
  alterparam vg_preset = $&vg_preset
end

* Measure at the chosen code in conversion mode
* A run whose common mode moves more than 1 mV between cycles of the same bit is run once more,
* preset from its own state at the end of the last phi2 before the input cycle.
if chosen >= 0
  let trim_code = chosen
  while passes < 2
    alterparam code = $&chosen
    alterparam osc_on = 0
    reset
    save v(temperature) v(u1p) v(u1n) v(xint1.vgp) v(xint1.vgn) v(avdd) v(xint1.xota.tail) v(dc) v(pre_b)
    + v(xint1.xota.cmfb) v(xint1.xdac.lefta) v(xint1.xdac.leftb) v(xint1.xdac.leftc) v(xint1.xdac.leftz)
    let span = (first + 3.45) * 1e-6
    * Steps of at most 5 ns, because a mismatch sample at slow stopped on a tiny step without them.
    tran 50n $&span 0 5n

    * Sample u1 and the virtual-ground common mode in phi1
    let u = v(u1p) - v(u1n)
    let vgcm = (v(xint1.vgp) + v(xint1.vgn)) / 2
    let at0 = (first + 0.4) * 1e-6
    let at1 = (first + 1.4) * 1e-6
    let at2 = (first + 2.4) * 1e-6
    let at3 = (first + 3.4) * 1e-6
    meas tran u0 find u at=$&at0
    meas tran u1 find u at=$&at1
    meas tran u2 find u at=$&at2
    meas tran u3 find u at=$&at3
    meas tran cm0 find vgcm at=$&at0
    meas tran cm1 find vgcm at=$&at1
    meas tran cm2 find vgcm at=$&at2

    * Check the common mode over cycles of the same bit
    * A mismatch between the DAC's two polarities makes the common mode alternate with the bit by
    * up to a few millivolts, so the settling check compares cycles 6 and 8, which both carry the
    * bit high. Their whole difference must stay within 1 mV, which is stricter than 1 mV a cycle for
    * any common mode that is still moving one way.
    let cm_step_a = abs(cm1 - cm0) * 1e3
    let cm_step_b = abs(cm2 - cm1) * 1e3
    compose cm_steps values $&cm_step_a $&cm_step_b
    let cm_alternation_mv = vecmax(cm_steps)
    let cm_step_mv = abs(cm2 - cm0) * 1e3
    if cm_step_mv <= 1
      let settled = 1
      let passes = 2
    else
      let before = (first + 2) * 1e-6 - 10e-9
      let ocm = (v(u1p) + v(u1n)) / 2
      meas tran vg_end find vgcm at=$&before
      meas tran out_end find ocm at=$&before
      meas tran cmfb_end find v(xint1.xota.cmfb) at=$&before
      echo "common mode moved $&cm_step_mv mV over two cycles, presetting again"
      alterparam vg_preset = $&vg_end
      alterparam out_preset = $&out_end
      alterparam cmfb_preset = $&cmfb_end
      let passes = passes + 1
    end
  end

  * Separate DAC and input steps
  let step_high = u1 - u0
  let step_low = u2 - u1
  let step_input = u3 - u2
  let dac_step = (step_low - step_high) / 2
  let input_step = step_input - step_high
  print dac_step input_step
  echo "vin_known = $&vin_known"
  let vg_cm_v = cm2
  print vg_cm_v
  print cm_step_mv
  print cm_alternation_mv
  if settled
    let vref_v = vin_known * dac_step / input_step
    print vref_v
  else
    echo "vref_v not measured: the common mode moved more than 1 mV between cycles of the same bit"
  end

  * Check OTA1's tail headroom over the measured cycles
  * span is set before the last tran, so it lies in another plot and is taken afresh here.
  let from = first * 1e-6
  let until = (first + 3.45) * 1e-6
  meas tran tail_max max v(xint1.xota.tail) from=$&from to=$&until
  meas tran supply find v(avdd) at=$&from
  let tail_vds_min_v = supply - tail_max
  print tail_vds_min_v

  * Check every left plate as the precharge ends
  let late = (first + 1) * 1e-6
  meas tran plate_a find v(xint1.xdac.lefta) when v(pre_b)=$&threshold rise=1 td=$&late
  meas tran plate_b find v(xint1.xdac.leftb) when v(pre_b)=$&threshold rise=1 td=$&late
  meas tran plate_c find v(xint1.xdac.leftc) when v(pre_b)=$&threshold rise=1 td=$&late
  meas tran plate_z find v(xint1.xdac.leftz) when v(pre_b)=$&threshold rise=1 td=$&late
  compose plates values $&plate_a $&plate_b $&plate_c $&plate_z
  let precharge_min_v = vecmin(plates)
  print precharge_min_v

  * Report t at the emitter-switch gates and the code
  meas tran dc_width trig v(dc) val=$&threshold rise=1 td=$&late targ v(dc) val=$&threshold fall=1 td=$&late
  let t_ns = dc_width * 1e9
  print t_ns
  echo "trim_code = $&chosen"
end
rusage totcputime
.endc

.end
