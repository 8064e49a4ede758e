# golref

golref is a self-calibrating incremental delta-sigma monitor ADC for IHP SG13G2. It converts one differential monitor voltage into a 15-bit code against an equivalent reference near 1.18 V, and it needs no reference buffer and no decoupling capacitor. The bandgap is built into the first integrator. Capacitors precharged to avdd discharge for a fixed time t through diode-connected npn13G2 devices, and their PTAT and CTAT charges are dumped straight into the integrator's virtual ground. A controller calibrates t to 200 ns at start-up with an RC delay generator.

Every block is on transistors and the whole converter converts on the schematic: the first 20 cycles of a frame give the expected ones density at typical and slow. A whole 258 us frame still costs about 3 CPU hours, so the conversion rows are measured by `make convert` outside CI and stay on the pending list. The results table and signoff/pending say exactly what has run.

## Design

```
 vinp/vinn --> input switches (bootstrapped) --> C_IN --+
                                                        +--> INT1 (OTA1, C_INT1) --+--> INT2 (OTA2) --+
 CB-BJT DAC: C_REF1 x2 on npn A:B = 16:80x3 (PTAT) -----+                          |                  |
             C_REF2 x2 on npn C (8) and vss (CTAT) -----+                          +-- u1 + u2 --> comparator --> bit
                  ^ polarity from bit                                                                    |
 clk --> phase generator <-- delay generator (two one-shots, 6-bit rppd trim) <-- controller <-----------+
```

The loop is a second-order, 1-bit cascade of integrators with feed-forward. The DAC feeds only the first integrator. The comparator decides on u2 + u1 through a passive capacitive sum, 20 ns after each clk rise. A frame is 2 reset cycles and 256 conversion cycles at 1 MHz, and the bitstream is decoded by second-order counting:

| Quantity | Value |
|---|---|
| Coefficients | a1 = C_IN/C_INT1 = 0.8 pF / 4.0 pF, a2 = C_S2/C_INT2 = 0.5 pF / 1.0 pF, c1 = 2 a2 |
| Equivalent reference | Vref_eq = (C_REF1 dVBE + C_REF2 VBE_C) / C_IN, C_REF1 = 6.4 pF, C_REF2 = 0.9 pF |
| Decoded ratio | vin / Vref_eq = sum over k of sum over j < k of (2 b_j - 1), divided by M (M - 1) / 2, M = 256 |
| Code | 2^14 (1 + vin / Vref_eq), offset binary, 15 bits |

Each block is one SPICE subcircuit in spice/, with the reasons for its sizes beside the devices. golref_int1, golref_int2 and golref.spice (golref_core and golref) are levels.

| Block | File | Contents |
|---|---|---|
| DAC core | golref_dac_core.spice | npn13G2 A 16 of Nx = 1, B 80 of Nx = 3, C 8 of Nx = 1, each its own instance; C_IN, C_REF1 and C_REF2 each one cap_cmim of the unit array's area; precharge, right-plate, emitter, emitter-tie, polarity and C_IN switches |
| Input switch | golref_input_switch.spice | constant-Vgs bootstrapped NMOS |
| OTA1 | golref_ota1.spice | two-stage Miller OTA, PMOS input with bulk on the tail, 2.5 pF Miller capacitors, switched-capacitor common-mode feedback |
| OTA2 | golref_ota2.spice | two-stage Miller OTA, long-channel NMOS input, switched-capacitor common-mode feedback |
| Comparator | golref_comparator.spice | passive sum, StrongARM latch with long-channel inputs clocked by the precharge end, set-reset output latch |
| Delay generator | golref_delay.spice | two matched one-shots, each a ramp from 0.4 avdd down through a 6-bit binary rppd string to a threshold at 0.15 avdd; one shared comparator |
| Phase generator | golref_phases.spice | 95 hand-sized MOS switching in four bursts a cycle (clk rise, precharge end, end of phi_dc, clk fall); in oscillator mode the emitter switches follow a clock window with the precharge switch open |
| Bias, common mode | golref_bias.spice, golref_vcm.spice | 1 uA mirrors; rppd divider at avdd/2 |
| Controller | rtl/golref_ctrl.sv | successive-approximation search of t with a seventh window, range and bracket checks, frame sequencer, trim override |

The controller counts both edges of tick, which toggles at the end of every one-shot in oscillator mode, over 64 clk cycles (320 counts at 200 ns). A count at or above 320 keeps a bit, and a seventh window keeps the nearer of codes k and k+1. Because the oscillator runs freely against the window, a count may read one high or one low, so the final bracket check accepts a code within one count of the target.

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, dvdd, vss | supply | 1.08 to 1.32 V, analog and logic supplies with a common ground |
| vinp, vinn | input | differential input, common mode avdd/2 plus or minus 0.1 V |
| ibias | input | 1 uA into a diode-connected NMOS |
| clk | input | 1 MHz reference clock |
| rst_n | input | asynchronous reset, low active; its release is synchronised to clk |
| trim_load, trim_in[5:0] | input | sampled at the third clk rise after rst_n rises; must be stable from before rst_n rises until cal_done. trim_load loads trim_in and skips the search |
| bit | output | comparator decision, valid from about 2 ns after the precharge end (17 to 29 ns after clk rise over the corners) until the next decision |
| frame | output | high during the 256 cycles of a conversion |
| cal_done, cal_error, trim[5:0] | output | end of calibration, failed calibration, and the code in use |

The integrators are held in reset (clr high) whenever the controller is not converting: in reset, during calibration, and in the 2 reset cycles of each frame.

## Set-up and tests

The project needs the `signoff` command of this machine (the project's sign-off), ngspice 45 with its XSPICE code models, Icarus Verilog and the IHP SG13G2 kit under $PDK_ROOT. The first command below installs the apt and Python packages that the project uses into build/venv, runs the unit tests and then `signoff run signoff/golref.toml`. The second runs one conversion at typical: the controller's code search against oscillator transients, the reference deck at the found code and one whole frame, then prints the code, error_pct_fs and power_uw with the CPU time of each step.

    bash .ci/run
    make convert

`make convert` takes about 3 CPU hours, nearly all of it in the frame. `make convert CYCLES=20` stops the frame after 20 conversion cycles (about 20 CPU minutes) and prints the ones density and the CPU rate instead of a code. doc/conversion.rst describes the conversion bench and its related runs (`make convergence`, `make calibration`, `make oscillator`), and `make trim` runs the co-simulated trim search.

Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

## Results

Every figure below comes from the schematic (no layout is drawn yet) and names its run. `signoff sim` runs are `signoff sim signoff/golref.toml BENCH --corner CORNER --samples 0`, and "CI run" is the `bash .ci/run` given under CPU time.

@RESULTS@

## CPU time

@CPU@

## Documents

- doc/design_review.rst: the design review table.
- doc/failures.rst: design failures met, with cause and fix.
- doc/conversion.rst: the conversion bench and its related runs.
- doc/attempts/: recorded sweeps and attempts (the DAC core revision, the rebuilt timing blocks, the CPU time of a frame and of the first cut, the conversion search, the C_REF1 sweep, the 64-code sweep of t).
