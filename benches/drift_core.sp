* golref equivalent reference drift, DAC core and first integrator

.include $ROOT/spice/golref_int1.spice
.include $ROOT/spice/golref_input_switch.spice
.include $ROOT/spice/golref_ota1.spice
.include $ROOT/spice/golref_bias.spice
.include $ROOT/spice/golref_vcm.spice

* Supplies and bias
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vvss vss 0 0
Ibias avdd ibias 1u
XBIAS avdd vss ibias ib_ota1 ib_ota2 ib_delay golref_bias
XVCM avdd vss vcm golref_vcm

* Measured cycles
* Cycles 0 to 5 let the common mode settle. It starts about 50 mV from its preset and closes about
* half the gap a cycle (schematic core, typical, -40 C). Cycle 6 carries the bit high, cycle 7 the
* bit low, and cycle 8 the bit high with the known input.
.param first=6
.param vin_known=0.5
.csparam first={first}
.csparam vin_known={vin_known}
.csparam threshold={dvdd/2}

* Phases of one 1 us cycle, clk rising at 0
* The run starts in phi2 of an odd cycle, as the converter does at the clk rise.
* The edges follow the phase generator's order: phi2 ends, p1a and rp rise, phi1 follows, the
* precharge ends at 20 ns, phi_dc runs 200 ns from 21 ns, rp opens 1 ns before dc falls, and
* phi2 starts 1.5 ns after phi1 ends. Each phase has 1 ns edges behind 1 kohm.
* t is the width of dc at half swing.
.param t_dc=200n
Vp1a p1a_s 0 PULSE(0 {dvdd} 1n 1n 1n 498n 1u)
Vp1ab p1ab_s 0 PULSE({dvdd} 0 1n 1n 1n 498n 1u)
Vp1 p1_s 0 PULSE(0 {dvdd} 1.5n 1n 1n 498n 1u)
Vp1b p1b_s 0 PULSE({dvdd} 0 1.5n 1n 1n 498n 1u)
Vp2 p2_s 0 PULSE({dvdd} 0 0 0.5n 1n 502.5n 1u)
Vp2b p2b_s 0 PULSE(0 {dvdd} 0 0.5n 1n 502.5n 1u)
Vpre pre_b_s 0 PULSE(0 {dvdd} 20n 1n 1n 482n 1u)
Vrp rp_s 0 PULSE(0 {dvdd} 1n 1n 1n {t_dc + 18n} 1u)
Vrpb rp_b_s 0 PULSE({dvdd} 0 1n 1n 1n {t_dc + 18n} 1u)
Vdc dc_s 0 PULSE(0 {dvdd} 21n 1n 1n {t_dc - 1n} 1u)
Vdcb dc_b_s 0 PULSE({dvdd} 0 21n 1n 1n {t_dc - 1n} 1u)
Rp1a p1a_s p1a 1k
Rp1ab p1ab_s p1ab 1k
Rp1 p1_s p1 1k
Rp1b p1b_s p1b 1k
Rp2 p2_s p2 1k
Rp2b p2b_s p2b 1k
Rpre pre_b_s pre_b 1k
Rrp rp_s rp 1k
Rrpb rp_b_s rp_b 1k
Rdc dc_s dc 1k
Rdcb dc_b_s dc_b 1k

* Polarity in phi2
* The bit is high in even cycles, so xp steers those and xn the odd ones.
Vxp xp_s 0 PULSE(0 {dvdd} 503.5n 1n 0.5n 495.5n 2u)
Vxpb xpb_s 0 PULSE({dvdd} 0 503.5n 1n 0.5n 495.5n 2u)
Vxn xn_s 0 PULSE({dvdd} 0 0 0.5n 1n 1503n 2u)
Vxnb xnb_s 0 PULSE(0 {dvdd} 0 0.5n 1n 1503n 2u)
Rxp xp_s xp 1k
Rxpb xpb_s xpb 1k
Rxn xn_s xn 1k
Rxnb xnb_s xnb 1k

* Hold clr low
* The integrator starts from its preset, so no measured cycle follows a clr release.
Vclr clr_s 0 0
Vclrb clr_b_s 0 {dvdd}
Rclr clr_s clr 1k
Rclrb clr_b_s clr_b 1k

* Input
* Shorted until phi2 of the cycle before the last, then vin_known.
Vinp vinp_s 0 PWL(0 {vdd/2} {(first+1.7)*1u} {vdd/2} {(first+1.7)*1u+2n} {vdd/2 + vin_known/2})
Vinn vinn_s 0 PWL(0 {vdd/2} {(first+1.7)*1u} {vdd/2} {(first+1.7)*1u+2n} {vdd/2 - vin_known/2})
Rinp vinp_s vinp 500
Rinn vinn_s vinn 500

XINT1 avdd vss vinp vinn u1p u1n ib_ota1 vcm p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b
+ xp xpb xn xnb clr clr_b golref_int1

* Next stages
* C_S2 (5 units) and one comparator sum unit a side as one kit capacitor each.
XLP u1p vss cap_cmim w=19.95u l=19.95u
XLN u1n vss cap_cmim w=19.95u l=19.95u

* Preset the integrator at its charge balance
.param vg_preset=0.667
.param out_preset={vdd/2}
.param cmfb_preset={0.711 + 1.5*(vdd-1.2)}
.csparam supply={vdd}
.ic v(xint1.vgp)={vg_preset} v(xint1.vgn)={vg_preset} v(u1p)={out_preset} v(u1n)={out_preset}
+ v(xint1.cinp)={vdd/2} v(xint1.cinn)={vdd/2} v(xint1.xota.cmfb)={cmfb_preset}

* Read the temperature
Btemp temperature vss V=temper
Rtemp temperature vss 1meg

* Integration settings
* Damped trapezoidal steps with the charge tolerance of the reference deck.
.option method=trap xmu=0.4 chgtol=1e-16

.control
set num_threads=1
let failed = 0
set values = ( )

foreach celsius -40 27 85

  * Run once more from the run's own state if the common mode still moves
  let vg_preset = 0.667 + 0.97 * (supply - 1.2) + 1.5e-3 * ($celsius - 27)
  alterparam vg_preset = $&vg_preset
  let out_preset = supply / 2
  alterparam out_preset = $&out_preset
  let cmfb_preset = 0.711 + 1.5 * (supply - 1.2)
  alterparam cmfb_preset = $&cmfb_preset
  let passes = 0
  let settled = 0
  while passes < 2
    reset
    option temp=$celsius
    save v(temperature) v(u1p) v(u1n) v(xint1.vgp) v(xint1.vgn) v(rp) v(dc) v(xint1.xota.cmfb)
    + v(xint1.xdac.lefta) v(xint1.xdac.leftb) v(xint1.xdac.leftc)
    let span = (first + 3.45) * 1e-6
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
    let cm_step_a = abs(cm1 - cm0) * 1e3
    let cm_step_b = abs(cm2 - cm1) * 1e3
    compose cm_steps values $&cm_step_a $&cm_step_b
    let cm_alternation = vecmax(cm_steps)

    * Compare cycles 6 and 8, which both carry the bit high
    * The DAC's polarity mismatch makes the common mode alternate with the bit.
    let cm_step = abs(cm2 - cm0) * 1e3
    if cm_step <= 1
      let settled = 1
      let passes = 2
    else
      let before = (first + 2) * 1e-6 - 10e-9
      let ocm = (v(u1p) + v(u1n)) / 2
      meas tran vg_end find vgcm at=$&before
      meas tran out_end find ocm at=$&before
      meas tran cmfb_end find v(xint1.xota.cmfb) at=$&before
      echo "common mode moved $&cm_step mV over two cycles at $celsius C, presetting again"
      alterparam vg_preset = $&vg_end
      alterparam out_preset = $&out_end
      alterparam cmfb_preset = $&cmfb_end
      let passes = passes + 1
    end
  end

  * Read the sampled junction voltages as rp opens
  let late = (first + 1) * 1e-6
  meas tran vbe_a find v(xint1.xdac.lefta) when v(rp)=$&threshold fall=1 td=$&late
  meas tran vbe_b find v(xint1.xdac.leftb) when v(rp)=$&threshold fall=1 td=$&late
  meas tran vbe_c find v(xint1.xdac.leftc) when v(rp)=$&threshold fall=1 td=$&late
  meas tran dc_width trig v(dc) val=$&threshold rise=1 td=$&late targ v(dc) val=$&threshold fall=1 td=$&late

  * Separate DAC and input steps
  let dac_step = (u2 - 2 * u1 + u0) / 2
  let input_step = u3 - u2 - u1 + u0
  let vref = vin_known * dac_step / input_step
  let dvbe = vbe_a - vbe_b
  let t_now = dc_width * 1e9
  let simulated = v(temperature)[0]
  echo "at $&simulated C: vref $&vref V, cm step $&cm_step mV, alternation $&cm_alternation mV, cm $&cm2 V, dvbe $&dvbe V, vbe_c $&vbe_c V, t $&t_now ns"
  if settled = 0
    echo "common mode moved $&cm_step mV over two measured cycles at $celsius C"
    let failed = 1
  end
  set values = ( $values $&vref )
  destroy all
end

* Box method over 125 C
compose vrefs values $values
let drift = (vecmax(vrefs) - vecmin(vrefs)) / (mean(vrefs) * 125) * 1e6
echo "drift, common mode settled or not: $&drift ppm/C"
if failed
  echo "drift not measured: a settling check failed"
else
  let drift_ppm_per_c = drift
  print drift_ppm_per_c
end
rusage totcputime
.endc

.end
