# golref

golref is a self-calibrating incremental delta-sigma monitor ADC for IHP SG13G2. It converts one differential monitor voltage into a 15-bit code against an equivalent reference near 1.18 V, and it needs no reference buffer and no decoupling capacitor. The bandgap is built into the first integrator. Capacitors precharged to avdd discharge for a fixed time t through diode-connected npn13G2 devices, and their PTAT and CTAT charges are dumped straight into the integrator's virtual ground. A controller calibrates t to 200 ns at start-up with an RC delay generator.

Every block is on transistors and the whole converter converts on the schematic: one whole frame at typical gives code 24729 for 0.6 V, 0.0155% of FS from the code that the reference deck predicts, at 108.4 uW, and the real-number model converts the same input to 24732. At the corners' temperature ends five of six points convert within 0.5% of FS, and at slow and 85 C the reference deck has no settled figure to compare with, because OTA1 runs out of tail headroom there. A frame costs about 3 CPU hours, so the conversion rows are measured by `make convert` outside CI and stay on the pending list. The results table and signoff/pending say exactly what has run. The DAC core is drawn by one klayout.db script, passes the kit's DRC and LVS, and every sign-off bench simulates its extracted netlist. A real-number SystemVerilog model takes its parameters from block runs at each corner: its trim search keeps t within 1.32 ns of 200 ns at every corner, and its SNDR for a 0.6 V sine is 77.2 to 78.7 dB against the 78 dB limit, short at typical and fast because of OTA1's noise. The controller passes its testbench around the model and its reset test, and routes through the kit's stock OpenROAD flow with no violation and positive slack. doc/datasheet.rst is the datasheet.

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
| Equivalent reference | Vref_eq = (C_REF1 dVBE + C_REF2 VBE_C) / C_IN, C_REF1 = 6.5 pF, C_REF2 = 0.9 pF |
| Decoded ratio | vin / Vref_eq = sum over k of sum over j < k of (2 b_j - 1), divided by M (M - 1) / 2, M = 256 |
| Code | 2^14 (1 + vin / Vref_eq), offset binary, 15 bits |

Each block is one SPICE subcircuit in spice/, with the reasons for its sizes beside the devices. golref_int1, golref_int2 and golref.spice (golref_core and golref) are levels.

| Block | File | Contents |
|---|---|---|
| DAC core | golref_dac_core.spice | npn13G2 A 16 of Nx = 1, B 80 of Nx = 3, C 8 of Nx = 1, each its own instance; C_IN (8), C_REF1 (65) and C_REF2 (9) as 0.1 pF cap_cmim units, each its own instance; precharge, right-plate, emitter, emitter-tie, polarity and C_IN switches; drawn in layout/golref_dac_core.py |
| Input switch | golref_input_switch.spice | constant-Vgs bootstrapped NMOS |
| OTA1 | golref_ota1.spice | two-stage Miller OTA, PMOS input with bulk on the tail, 2.5 pF Miller capacitors, switched-capacitor common-mode feedback |
| OTA2 | golref_ota2.spice | two-stage Miller OTA, long-channel NMOS input, switched-capacitor common-mode feedback |
| Comparator | golref_comparator.spice | passive sum, StrongARM latch with long-channel inputs clocked by the precharge end, set-reset output latch |
| Delay generator | golref_delay.spice | two matched one-shots, each a ramp from 0.4 avdd down through a 6-bit binary rppd string to a threshold at 0.15 avdd; one shared comparator on the bench's 1 uA |
| Phase generator | golref_phases.spice | 95 hand-sized MOS switching in four bursts a cycle (clk rise, precharge end, end of phi_dc, clk fall); in oscillator mode the emitter switches follow a clock window with the precharge switch open |
| Bias, common mode | golref_bias.spice, golref_vcm.spice | 1 uA mirrors; rppd divider at avdd/2 |
| Controller | rtl/golref_ctrl.sv | successive-approximation search of t with a seventh window, range and bracket checks, frame sequencer, trim override |

The controller counts both edges of tick, which toggles at the end of every one-shot in oscillator mode, over 64 clk cycles. A count at or above 318 keeps a bit, and a seventh window keeps the nearer of codes k and k+1. The target of 318 counts is a half period of 201.26 ns, because the half period runs longer than the phi_dc pulse that sets t, by 0.4 to 3.2 ns over the codes and corners and by about 0.7 to 1.2 ns where t is near 200 ns (0.86 ns at typical and code 32), so t lands near 200 ns. Because the oscillator runs freely against the window, a count may read one high or one low, so the final bracket check accepts a code within one count of the target. The counters run on tick's own edges, the window gate reaches them through two flops on each edge, and the count is read three clk cycles after the window closes. Each window step takes 73 clk cycles, so the search ends and the first frame starts 518 us after reset. A failed search is retried once; cal_error stays high after a second failure and is cleared by a successful retry.

## Ports

| Port | Direction | Description |
|---|---|---|
| avdd, dvdd, vss | supply | 1.08 to 1.32 V, analog and logic supplies with a common ground; dvdd must equal avdd, because the phase generator on dvdd switches PMOS devices whose sources are on avdd |
| vinp, vinn | input | differential input, common mode avdd/2 plus or minus 0.1 V; drive each input through at most 1 kohm, as every figure is measured (C_IN is sampled with no buffer) |
| ibias | input | 1 uA into a diode-connected NMOS |
| clk | input | 1 MHz reference clock |
| rst_n | input | asynchronous reset, low active; its release is synchronised to clk |
| trim_load, trim_in[5:0] | input | sampled at the third clk rise after rst_n rises; must be stable from before rst_n rises until cal_done. trim_load loads trim_in and skips the search |
| bit | output | comparator decision, valid from about 2 ns after the precharge end (18 to 30 ns after clk rise over the corners) until the next decision |
| frame | output | high during the 256 cycles of a conversion |
| cal_done, cal_error, trim[5:0] | output | end of calibration, failed calibration, and the code in use |

The integrators are held in reset (clr high) whenever the controller is not converting: in reset, during calibration, and in the 2 reset cycles of each frame.

## Layout

The DAC core is drawn by layout/golref_dac_core.py, one klayout.db script that places the kit's PCells (npn13G2, cmim, nmos, pmos) and draws the wiring as plain shapes. Three parts sit side by side with their top edges aligned, and a routing channel above them joins them and carries the ports to the left edge.

![DAC core layout](doc/golref_dac_core_layout.png)

| Part | Contents |
|---|---|
| npn array | A, B and C in 12 rows at a 7.2 um pitch, B in rows of eight Nx = 3 devices, A and C together in rows 3 and 8 in the order ACAACAACAACA, so every group's centroid lies at the array centre; a ring of 44 dummies whose terminals all sit on vss; every device's tie ring contacted to vss |
| switches | the 29 MOS in one PMOS row over one NMOS row, matched pairs side by side, wide devices in 2 um fingers |
| capacitor array | 0.1 pF cmim units (w = l = 8.11 um) at an 18 um pitch in 14 rows of 16 inside a ring of dummies; each row is one group on one half and its twin on the other, mirrored about a centre trunk where every net runs on its own lane between grounded stripes under a grounded Metal4 roof; 124 dummies with both plates on vss |
| channel | one Metal3 track a net, with vss tracks between the sampled left plates and beside the right plates, and Metal4 risers down to the parts |

The 18 um pitch keeps neighbouring plates beyond the 8 um side halo of the extraction, so no two signal nets of the array couple by more than 0.21 fF. The matched nets (lefta and leftb, leftc and leftz, righta and rightb, cinp and cinn) agree within 0.05 fF in every coupling of the array. The layout figures are:

| Figure | Value | Run |
|---|---|---|
| Size | 491.1 um x 353.3 um, 0.174 mm2 | `make gds` |
| Devices | 104 npn13G2, 164 cmim units and 29 MOS (77 fingers) that LVS matches; 76 dummy npn13G2 and 124 dummy units dropped | `signoff run signoff/golref_dac_core.toml` |
| Wiring capacitance | 2550 fF | as above (`golref_dac_core.wiring_fF`) |
| Largest couplings between signal nets | emitb to leftb 129 fF (inside the B devices), emita to emitc 27 fF, lefta to leftc 22 fF (A and C share rows), leftc to righta 8.0 fF (CC's own plates) | extracted netlist |
| Capacitance to vss | lefta 263 fF, leftb 379 fF (80 Nx = 3 devices against 16 Nx = 1) | as above |
| Vref_eq at code 32 (typical) and 25 (slow), searched by the reference deck | typical: extracted 1.1774 V, schematic 1.1776 V; slow: extracted 1.1850 V, schematic 1.1863 V | reference deck, `signoff sim signoff/golref.toml reference --corner CORNER --samples 0` with and without `--schematic`, at commit 02807db |

`make layout` writes build/layout/golref_dac_core.gds, takes Magic's netlist through layout/magic_extract.toml, and writes the netlist that every bench simulates, build/layout/golref_dac_core.extracted.spice. That netlist is Magic's without the devices whose terminals all sit on one net (golref/extracted.py), which changes nothing electrically and saves 200 devices in every simulation of the core. signoff checks that it matches the schematic and holds at least half of Magic's capacitance. `make layout-picture` writes the committed picture above with the same script.

Both sign-off configurations simulate the extracted core. signoff/golref_dac_core.toml is of kind analog and signs off the drawn core: DRC with the kit's KLayout deck, LVS, extraction, the drift row on the extracted core with the first integrator, and the planted layout fault (tests/faults/dac_polarity_gate_swapped.patch), which LVS must catch. Its drift bench (benches/drift_core.sp) drives the core and the first integrator with the bench's own phases through 1 kohm and t at 200 ns, without the phase generator, delay generator, comparator or search, so that a corner takes minutes. The drift bench of signoff/golref.toml keeps the whole reference path with its searched code.

## Model and logic

rtl/golref_model.sv is a real-number model of the converter that runs in Icarus with the controller RTL itself. It steps both integrators once a cycle with their finite-gain leaks, takes the CB reference as the reference deck's charges, decides on the comparator's sum with its offset, adds seeded noise terms, and runs the delay generator as an oscillator from a table of half periods. Every parameter comes from short transistor runs that the bench using the model makes at the same corner: the reference deck (input gain and reference step), the loop decks (OTA gains), a clocked comparator transient (offset), `.noise` runs of each sampled capacitor and of OTA1 (golref/blocks.py), and a sweep of the delay generator at code 0, each single bit and code 63. doc/model.rst gives the equations.

| Bench | Command | Prints |
|---|---|---|
| trim_model | `python3 -m golref.trim_model` | the model's search on the corner's t table, and t_error_ns from the width of phi_dc at the kept code |
| sndr | `python3 -m golref.sndr` | sndr_db for 1024 successive conversions of a 0.6 V peak 500 Hz sine with noise, sqnr_db without noise, and each noise term (estimates from `.noise`) |
| conversion | `make convert` | model_delta_pct_fs beside the transistor code, with the model's parameters from the same run |
| logic_bench | `python3 -m golref.logic bench` | failures of the controller's self-checking testbench around the model (benches/logic_bench.sv) |
| logic_reset | `python3 -m golref.logic reset` | outputs that are unknown after reset in Icarus (benches/logic_reset_tb.sv) |
| logic_flow | `python3 -m golref.flow` | routing violations, and the worst setup and hold slack at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell corners with a 5% derate, after the stock OpenROAD flow (flow/) |

The logic bench checks calibration against each corner's t table, a stalled oscillator, a final code that does not bracket the target, a retry that succeeds, trim_load with a host that clears trim_in after rst_n rises, a one-shot end at a window edge read both ways, a code that changes only in reset cycles, and the frame of 2 plus 256 cycles. The lockstep co-simulated search (`make trim`) stays a make target, and this bench covers the counter at a window edge. The flow treats tick as its own 80 ns clock, asynchronous to clk.

Four planted faults come with the parts they test, each a patch in tests/faults/ that signoff applies to a copy: OTA1's Miller capacitors a decade small (ota1_stability), one bit segment of one-shot b drawn a decade short (trim_model), the count window one clk cycle short (logic_bench), and one polarity gate of the DAC core drawn on the wrong phase (LVS of the drawn core).

## Set-up and tests

The project needs the `signoff` command of this machine (the project's sign-off), ngspice 45 with its XSPICE code models, Icarus Verilog, KLayout, Magic, Netgen, OpenROAD with Yosys and OpenSTA, OpenROAD-flow-scripts under $FLOW_HOME, and the IHP SG13G2 kit under $PDK_ROOT. The first command below installs the apt and Python packages that the project uses into build/venv, runs the unit tests, draws and extracts the DAC core, and then runs `signoff run` on signoff/golref_dac_core.toml and signoff/golref.toml side by side. The second runs one conversion at typical: the controller's code search against oscillator transients, the reference deck at the found code and one whole frame, then prints the code, error_pct_fs and power_uw with the CPU time of each step.

    bash .ci/run
    make convert

`make convert` simulates the schematic of every block in spice/, the DAC core's too, and takes about 3 hours on two cores: the frame runs on one core for nearly all of it, and the reference deck beside it on the other. `make convert CYCLES=20` stops the frame after 20 conversion cycles (about 30 CPU minutes) and prints the ones density and the CPU rate instead of a code. doc/conversion.rst describes the conversion bench and its related runs (`make convergence`, `make calibration`, `make oscillator`), and `make trim` runs the co-simulated trim search.

Only the last line SIGNOFF PASS of `signoff run` means signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which CI prints.

## Results

Every figure below names its run and says whether it comes from the schematic or from the extracted DAC core. Runs of signoff/golref_dac_core.toml and the CI run simulate the extracted core, with every other block as schematic. Hand runs of the conversion command, and every run that names a commit older than the drawn core (e180cd6 and before), simulate the schematic of the DAC core. `signoff sim` runs are `signoff sim signoff/golref.toml BENCH --corner CORNER --samples 0`, and "CI run" is the `bash .ci/run` given under CPU time.

| Figure | Limit | typical | slow | fast | Run |
|---|---|---|---|---|---|
| OTA1 differential phase margin | at least 60 deg | 74.0 | 82.1 | 66.2 | CI run, ota1_loop |
| OTA1 common-mode phase margin | at least 45 deg | 84.4 | 80.3 | 83.7 | CI run, ota1_loop |
| OTA2 differential phase margin | at least 60 deg | 73.8 | 77.6 | 71.2 | CI run, ota2_loop |
| OTA2 common-mode phase margin | at least 45 deg | 79.4 | 88.2 | 69.2 | CI run, ota2_loop |
| OTA1 loaded DC gain | | 78.7 dB | 79.1 dB | 75.6 dB | signoff sim, ota1_loop |
| Start-up, supply ramp to both output common modes within 10 mV | at most 20 us | 6.45 us | 6.45 us | 5.45 us | CI run, startup, extracted DAC core |
| Trim code found by the deck's own search | | 32 | 23 to 28 over 30 mismatch samples | 41 | reference, extracted DAC core: typical by signoff sim at commit 02807db, slow the CI run's 30 samples (target 318 counts); fast by signoff sim at commit 7e2af73 (schematic, before the comparator's bias moved) |
| t at that code, conversion mode | | 200.41 ns | 196.8 to 201.9 ns | 198.99 ns | as above |
| Vref_eq at the searched code | | 1.1774 V | 1.1721 to 1.1951 V, mean 1.1852 V | 1.1574 V (64 units, schematic) | as above |
| Vref_eq spread, sigma/mean of 30 mismatch samples | at most 0.005 (3 sigma 1.5%) | | 0.0042 (3 sigma 1.26%) | | CI run, reference, extracted DAC core |
| Virtual-ground common mode's change between the measured cycles with the bit high | at most 1 mV | 0.20 mV | 0.01 to 0.24 mV | 0.02 mV | as for the trim code |
| OTA1's lowest tail VDS over the measured cycles (design review FC3) | at least 0.1 V | 0.169 V | 0.186 to 0.192 V | 0.132 V | as above |
| Lowest left plate at the end of precharge (DR1) | within 10 mV of avdd | 1.2008 V | 1.0806 V (code 25, no mismatch) | 1.3214 V | as above; slow by signoff sim at commit 02807db |
| Vref_eq drift, box method, code calibrated at one end and held, worse end | at most 75 ppm/C | no settled figure: the common mode moves 24.2 mV over a measured cycle at 85 C | fails: no settled figure, the common mode moves 5.9 and 8.9 mV over a measured cycle at 27 and 85 C, because OTA1's tail runs out of headroom as the virtual-ground common mode rises hot (design review FC3) | 59.5 ppm/C (codes 42 and 41) | CI run, drift, whole reference path, extracted DAC core |
| Vref_eq drift, box method, drawn core and first integrator, t at 200 ns | at most 75 ppm/C | no figure: the common mode moves 22.7 mV over two cycles at 85 C | 66.9 ppm/C with t held at 200 ns; the row is not met at slow, where the whole reference path fails | 46.6 ppm/C | CI run, signoff/golref_dac_core.toml, extracted (doc/attempts/dac_core_layout.rst) |
| t at trim code 0 | at most 200 ns | 42.45 ns | 51.16 ns | 35.18 ns | trim bench's code-override step, hand runs at commit 216ec46 (doc/attempts/timing_blocks.rst) |
| t at trim code 63 | at least 200 ns | 349.80 ns | 418.60 ns | 285.60 ns | as above |
| t (width of phi_dc) at the code that the model's search keeps | within 5 ns of 200 ns | 200.49 ns at code 32 (0.49 ns) | 198.68 ns at code 25 (1.32 ns) | 200.77 ns at code 41 (0.77 ns) | CI run, trim_model: model search on the t table of golref_delay, golref_phases and golref_bias (schematic), width simulated at the kept code |
| Model's t table at code 63 against the simulated t (bits added to code 0) | | -5.50 ns | -6.89 ns | -5.58 ns | as above |
| SNDR, 0.6 V peak 500 Hz sine, 1024 successive conversions, noise estimated from `.noise` | at least 78 dB | 77.86 dB | 78.65 dB | 77.21 dB | CI run, sndr: model with parameters from the reference deck at code 32 (extracted DAC core) and the block runs (schematic), missed at typical and fast |
| The same without noise (SQNR) | | 82.62 dB | 82.48 dB | 82.55 dB | as above |
| Noise a cycle referred to the input: C_IN, reference charge, OTA1 | | 98.9, 234.1, 548.1 uV | 83.3, 196.2, 469.9 uV | 113.4, 276.5, 633.9 uV | as above, estimates from `.noise` (doc/attempts/sndr_noise.rst) |
| Model's code against the transistors' for 0.6 V, same code loaded | within 0.1% of FS at typical | 24732 against 24729, 0.0183% of FS | | | `make convert` at commit 1b4060d, reusing the frame made at 7e6844d (same circuit files); model with this run's reference deck and block runs |
| Controller testbench around the model, reset test | no failure, no unknown output | 0, 0 | | | CI run, logic_bench and logic_reset (Icarus) |
| Controller through the stock OpenROAD flow: routing violations, worst setup and hold slack at the kit's slow and fast corners with a 5% derate | none, both slacks at least 0 | 0 violations, 76.70 ns, 0.117 ns | | | CI run, logic_flow: 2774 cells on a 296.7 um square die, hold worst at fast (1.32 V, -40 C), setup worst at slow (1.08 V, 125 C) |
| t at code 32 held, -40 to 85 C | within 2.5% | 2.30% | 2.35% | 2.07% | hand sweep deck of golref_delay, golref_phases and golref_bias, comparator on the bench bias (doc/attempts/timing_blocks.rst) |
| t at code 32 held, 1.08 to 1.32 V | within 1% | 0.71% | 0.82% | 0.71% | as above |
| Code for a 0.6 V differential input, one whole frame, calibrated code loaded | within 0.2% of FS of 2^14 (1 + 0.6 V / Vref_eq) at typical | 24729 against 24731.5, 0.0155% of FS | | | `make convert`, frame at commit 7e6844d (282 us in 9395 CPU s), schematic; the command run again at 1b4060d reusing it |
| Supply power, avdd and dvdd, over the 256 conversion cycles | at most 150 uW at typical | 108.35 uW | | | as above |
| Code error at -40 C, one whole frame, each point's own code | within 0.5% of FS | 0.159% (24802 against 24775.9) | 0.492% (24791 against 24710.4) | 0.012% (24839 against 24837.1) | hand runs of golref.conversion at commit 3ff10f9 (doc/conversion.rst) |
| Code error at 85 C, as above | within 0.5% of FS | 0.001% (24784 against 24784.2) | no figure: the reference deck's common mode never settles (24662 converted) | 0.003% (24878 against 24877.5) | as above |
| Offset, untrimmed | reported untrimmed | not yet measured | not yet measured | not yet measured | no run yet: no conversion at 0 V has run |
| Ones density, first 20 frame cycles, 0.6 V input | 0.755 expected | 0.750 (code 32) | 0.750 (code 25) | | hand frame runs (doc/attempts/frame_cpu.rst); typical again with the 5 ns step limit (deck of commit 216ec46 with the limit added by hand), 0.750 and 110.6 uW again |
| Supply power, avdd and dvdd, first 20 frame cycles | at most 150 uW at typical | 110.6 uW | 85.4 uW | | as above |
| Quiet dvdd current and frame drop, first 20 frame cycles | at most 1 uA and 10 mV | 0.006 uA, 0.04 mV | 0.000 uA, 0.02 mV | | as above |
| u1, u2 and t, first 20 frame cycles, reltol 1e-4 against 1e-5 | within 0.05% of FS | u1 0.017%, u2 0.093%, t 0.0002% | | | hand runs of the convergence check (doc/attempts/convergence_typical.rst), missed on u2 |
| Mean avdd current, oscillator mode against conversion | no more than conversion plus the delay generator | 89.8 uA against 88.3 uA | | | `make calibration`, commit 5cf44c3 (doc/attempts/calibration_then_frame.rst) |
| Common mode's change in each of the first conversion cycles after calibration | at most 1 mV | 1.96 mV in the first, then below 0.71 mV | | | as above, missed |

The conversion at typical and its power come from one whole `make convert` outside CI, and the conversions at the corners' temperature ends from the same command run by hand at each point. trim_search has no whole co-simulated search yet. signoff/pending gives each reason. The code search of `make convert` kept code 32 at typical after six oscillator transients in 315 CPU s (commit 1b4060d, target 318 counts), and the reference deck found the same code by its own search. At that code the reference deck reads 1.17764 V. The frame itself was not run again at the final commit, because its circuit files are those of 7e6844d.

## CPU time

CPU time of one run at the slow corner on one core, unless the run says otherwise. Each sign-off run is one single-thread ngspice process with a core of its own, so its wall time stands for its CPU time.

| Bench | In CI | CPU at slow | Run |
|---|---|---|---|
| ota1_loop, ota2_loop | yes | 2 to 3 s | signoff sim |
| reference, one mismatch sample (code search and one measuring pass of 9.45 us), extracted DAC core | yes, 30 samples | 8.5 to 15.5 minutes, 323 CPU minutes in all | CI run |
| drift (code search at each end, three temperatures from each end), extracted DAC core | yes | 47.3 minutes (47.4 at fast, 47.3 at typical) | CI run |
| startup (25 us of the whole converter), extracted DAC core | yes | 17.5 minutes (15.6 at fast, 16.3 at typical) | CI run |
| trim_model (delay generator sweep of 8 codes, model search, one cycle at the kept code) | yes | 7.1 minutes (7.9 at fast, 6.9 at typical) | CI run |
| sndr (reference deck at code 32, block runs, two model runs of 1024 conversions) | yes | 6.7 minutes (6.2 at fast, 6.8 at typical) | CI run |
| logic_bench, logic_reset (Icarus) | yes | about 1 s each | CI run |
| logic_flow (stock OpenROAD flow on two threads, two OpenSTA runs) | yes | 828 CPU s in 490 s of wall time | CI run |
| the three planted faults of signoff/golref.toml (ota1_loop, trim_model and logic_bench again) | yes | 684 s of wall time, most of it trim_model at three corners (316 to 365 s each) | CI run |
| golref_dac_core: DRC (one thread), LVS, extraction and the layout fault | yes | 33 s, 7 s, 7 s and 16 s of wall time | CI run |
| golref_dac_core: drift (drawn core and first integrator, three temperatures) | yes | 9.0 minutes (9.4 at fast, 9.3 at typical) | CI run |
| make layout (drawing, Magic's extraction, dropping the dummies) | yes | 12 s | `make layout` in the CI run's clone |
| reference deck with its search, extracted against schematic DAC core | no | 12.5 against 10.2 minutes (12.5 against 10.3 at typical) | signoff sim side by side, doc/attempts/dac_core_layout.rst |
| 20 frame cycles (46 us), extracted against schematic DAC core | no | 2626 against 2180 CPU s (first cut of the array: 2275 against 2002) | golref.conversion --code 25 --cycles 20 side by side, as above |
| conversion, frame only | no | 10 389 s at slow and -40 C and 9845 s at slow and 85 C for the whole 282 us frame (about 35 to 37 s a simulated us); 10 324 s at typical | hand runs of golref.conversion (doc/conversion.rst), make convert |
| conversion, code search (six oscillator transients) | no | 327 s at typical | make convert, commit 13c8a23 |
| conversion, reference deck at a fixed code | no | 233 s at typical | hand run, commit 7e2af73 |
| trim search, co-simulated | no | 29 to 49 s a simulated us over three measurements (33 s at slow on a machine with five of eight cores busy), about 4.5 to 7 hours a corner | doc/attempts/timing_blocks.rst |
| make calibration (34.5 us) | no | 1645 s at typical | hand run, commit 216ec46 |
| make convergence (46 us at reltol 1e-4 and 1e-5) | no | 1770 s and 3433 s at typical | hand runs |

One whole `bash .ci/run` in a fresh clone with an empty HOME, on 8 cores, took 91 minutes of wall time and 586 minutes of CPU, exited 0, and both configurations ended SIGNOFF OPEN (commit 13d9d66). A `make convert` frame on one core was stopped for the first 72 minutes and shared the machine for the last 19. Both configurations run side by side. The 30 reference samples took 323 CPU minutes, the three whole-path drift runs 142 and start-up 49. The model and logic benches and their faults took 73 CPU minutes: trim_model 22, sndr 20, the flow 14 and the trim_model fault 17. CI is 9 minutes inside its 100-minute limit. The same configurations at commit 749ae32, which changed only documents, ran again in a fresh clone on an otherwise idle machine in 85 minutes of wall time and 527 minutes of CPU, exited 0, and ended SIGNOFF OPEN with the same 12 of 21 rows passed and all four faults caught.

## Documents

- doc/datasheet.rst: the datasheet, with its plots (`make plots`).
- doc/model.rst: the real-number model and its benches.
- doc/design_review.rst: the design review table.
- doc/failures.rst: design failures met, with cause and fix.
- doc/conversion.rst: the conversion bench and its related runs.
- doc/attempts/: recorded sweeps and attempts (the DAC core layout and its extracted drift, the DAC core revision, the rebuilt timing blocks, the CPU time of a frame and of the first cut, the conversion search, the C_REF1 sweep, the 64-code sweep of t, the crossed corners, the SNDR and OTA1's noise).
- tests/cases/crossed_corners.toml: the crossed corners, which `make crossed BENCH=NAME` and `make crossed-oscillator` run by hand.
