# golref

golref is a self-calibrating incremental delta-sigma monitor ADC for IHP SG13G2. It converts one differential monitor voltage into a 15-bit code against an equivalent reference near 1.18 V, and it needs no reference buffer and no decoupling capacitor. The bandgap is built into the first integrator. Capacitors precharged to avdd discharge for a fixed time t through diode-connected npn13G2 devices, and their PTAT and CTAT charges are dumped straight into the integrator's virtual ground. A controller calibrates t to 200 ns at start-up with an RC delay generator.

The project is in its first integration. Every block exists as a transistor-level first cut and the loop decks meet their limits, but the whole converter has not yet completed a conversion on transistors. The results table and the pending list say exactly what has run.

## Design

```
 vinp/vinn --> input switches (bootstrapped) --> C_IN --+
                                                        +--> INT1 (OTA1, C_INT1) --+--> INT2 (OTA2) --+
 CB-BJT DAC: C_REF1 x2 on npn A:B = 16:240 (PTAT) ------+                          |                  |
             C_REF2 x2 on npn C (8) and vss (CTAT) -----+                          +-- u1 + u2 --> comparator --> bit
                  ^ polarity from bit                                                                    |
 clk --> phase generator <-- delay generator (two one-shots, 6-bit rppd trim) <-- controller <-----------+
```

The loop is a second-order, 1-bit cascade of integrators with feed-forward. The DAC feeds only the first integrator. The comparator decides on u2 + u1 through a passive capacitive sum at each clk rise. A frame is 2 reset cycles and 256 conversion cycles at 1 MHz, and the bitstream is decoded by second-order counting:

| Quantity | Value |
|---|---|
| Coefficients | a1 = C_IN/C_INT1 = 0.8 pF / 4.0 pF, a2 = C_S2/C_INT2 = 0.5 pF / 1.0 pF, c1 = 2 a2 |
| Equivalent reference | Vref_eq = (C_REF1 dVBE + C_REF2 VBE_C) / C_IN, C_REF1 = 6.4 pF, C_REF2 = 0.9 pF |
| Decoded ratio | vin / Vref_eq = sum over k of sum over j < k of (2 b_j - 1), divided by M (M - 1) / 2, M = 256 |
| Code | 2^14 (1 + vin / Vref_eq), offset binary, 15 bits |

Each block is one SPICE subcircuit in spice/, with the reasons for its sizes beside the devices. golref_int1, golref_int2 and golref.spice (golref_core and golref) are levels.

| Block | File | Contents |
|---|---|---|
| DAC core | golref_dac_core.spice | npn13G2 A 16, B 240, C 8 and a dummy ring, each its own instance; C_IN, C_REF1 and C_REF2 from 0.1 pF cap_cmim units; precharge, right-plate, emitter, polarity and C_IN switches |
| Input switch | golref_input_switch.spice | constant-Vgs bootstrapped NMOS |
| OTA1 | golref_ota1.spice | two-stage Miller OTA, PMOS input with bulk on the tail, 2.5 pF Miller capacitors, switched-capacitor common-mode feedback |
| OTA2 | golref_ota2.spice | two-stage Miller OTA, long-channel NMOS input, switched-capacitor common-mode feedback |
| Comparator | golref_comparator.spice | passive sum, StrongARM latch with long-channel inputs, SR latch |
| Delay generator | golref_delay.spice | two matched RC one-shots with inverter comparators, 6-bit binary rppd trim, one-shot and oscillator modes |
| Phase generator | golref_phases.spice | kit standard cells at transistor level with rppd/cap_cmim delay stages |
| Bias, common mode | golref_bias.spice, golref_vcm.spice | 1 uA mirrors; rppd divider at avdd/2 |
| Controller | rtl/golref_ctrl.sv | successive-approximation search of t with a seventh window, range and bracket checks, frame sequencer, trim override |

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, dvdd, vss | supply | 1.08 to 1.32 V, analog and logic supplies with a common ground |
| vinp, vinn | input | differential input, common mode avdd/2 plus or minus 0.1 V |
| ibias | input | 1 uA into a diode-connected NMOS |
| clk | input | 1 MHz reference clock |
| rst_n | input | asynchronous reset, low active; its release is synchronised to clk |
| trim_load, trim_in[5:0] | input | sampled at the third clk rise after rst_n rises; must be stable from before rst_n rises until cal_done. trim_load loads trim_in and skips the search |
| bit | output | comparator decision, valid from clk fall |
| frame | output | high during the 256 cycles of a conversion |
| cal_done, cal_error, trim[5:0] | output | end of calibration, failed calibration, and the code in use |

The integrators are held in reset (clr high) whenever the controller is not converting: in reset, during calibration, and in the 2 reset cycles of each frame.

## Set-up and tests

The project needs the `signoff` command of this machine, ngspice 45 with its XSPICE code models, Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT. Python packages are installed by the set-up command.

    bash .ci/run          # installs what it uses, runs the unit tests and `signoff run signoff/golref.toml`
    make convert          # one conversion at typical with trim code 32 loaded, prints the code

`make convert` is estimated to take 3 CPU hours or more with the present DAC core (see below), and it has not completed yet. `make convert-search` adds the co-simulated trim search first, and `make trim` runs the trim bench by hand.

Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

## Results

Every figure below comes from the schematic (no layout is drawn yet) and names its run. `signoff sim` runs are `signoff sim signoff/golref.toml BENCH --corner CORNER`.

| Figure | Limit | typical | slow | fast | Run |
|---|---|---|---|---|---|
| OTA1 differential phase margin | at least 60 deg | 74.0 | 82.1 | 66.2 | signoff sim, ota1_loop |
| OTA1 common-mode phase margin | at least 45 deg | 84.4 | 80.3 | 83.7 | signoff sim, ota1_loop |
| OTA2 differential phase margin | at least 60 deg | 73.8 | 77.6 | 71.2 | signoff sim, ota2_loop |
| OTA2 common-mode phase margin | at least 45 deg | 79.4 | 88.2 | 69.2 | signoff sim, ota2_loop |
| OTA1 loaded DC gain | | 78.7 dB | 79.1 dB | 75.6 dB | signoff sim, ota1_loop |
| Vref_eq at trim code 32 | | 1.1768 V | 1.1791 V | 1.1732 V | signoff sim, reference |
| Lowest left plate at the end of precharge (DR1) | within 10 mV of avdd | 1.1927 V | 1.0769 V | 1.3135 V | signoff sim, reference |
| t at trim code 0 | at most 200 ns | 42.5 ns | not run | 33.7 ns | override runs of golref.trim by hand |
| t at trim code 63 | at least 200 ns | 350.8 ns | not run | 284.5 ns | override runs of golref.trim by hand |
| t at trim code 32 (reference deck) | | 202 ns | 270 ns | 163 ns | signoff sim, reference |
| Vref_eq drift, box method, code 32 held | at most 75 ppm/C | 36.1 | 98.4 | 19.2 | signoff run, drift |
| Vref_eq spread, sigma/mean of 30 mismatch samples | at most 0.005 (3 sigma 1.5%) | | 0.00365 (3 sigma 1.10%) | | signoff run, reference |
| Start-up, supply ramp to both output common modes within 10 mV | at most 20 us | 8.45 us | 7.45 us | 6.45 us | signoff run, startup |

Vref_eq moves by 0.15% between 1.08 and 1.32 V at typical (1.1759 V and 1.1777 V, signoff sim reference --at vdd). The conversion, power and trim search rows have no figure from a completed run yet, and the drift row misses its limit at slow; signoff/pending gives each reason. The figures marked signoff run come from one `bash .ci/run` in a clean clone; the spread (mean Vref_eq 1.1781 V, from 1.1684 to 1.1853 V) counts every device's mismatch at once.

## CPU time

CPU time of one run at the slow corner on one core. Figures from the CI run below are the wall times of its single-threaded ngspice runs, each on its own core:

| Bench | CPU at slow |
|---|---|
| ota1_loop, ota2_loop | 2 to 3 s (signoff sim) |
| reference, one mismatch sample | 6 to 8.5 minutes |
| drift (five temperatures) | 36 minutes |
| startup (25 us of the whole converter) | 43 minutes |
| trim search, co-simulated | 6 to 8 hours (estimated from 45 to 60 s a simulated us, typical) |
| conversion frame | at least 3 hours (estimated, typical) |

One whole `bash .ci/run` on 8 cores took 80 minutes of wall time and 430 minutes of CPU, with the sign-off's spec check at 79 minutes. doc/attempts/conversion_cpu.rst records how the conversion and search costs were measured.

## Documents

- doc/design_review.rst: the design review table.
- doc/failures.rst: design failures met, with cause and fix.
- doc/attempts/: recorded sweeps and attempts (C_REF1 against drift, the 64-code sweep of t, the CPU time of a conversion).
