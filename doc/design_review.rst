Design review
=============

The plan of golref was reviewed before design by reviewers who had no part in it, working concrete
cases by reading. A second reading of the plan against the specification added cases R1 and R2.
The first transistor cut was then read with short single-bench runs and a study of its simulation
cost (FC1 to FC9), and the revised plan was read once more (RP1 to RP4). The design of the corner
runs was read against its own records (CR1 to CR4), and the budgets revised after it once more
(RB1 to RB5). Each
row gives the failing case, its severity, the fix now in the design or the reason for none, and the
test or run that covers it. A run named as pending is on the list that CI prints (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The avdd switch opened 10 ns before clk rise, so the left plates followed the right plates down
       to about 0.62 V and Vref_eq fell to about 0.98 V with 1000 ppm/C.
     - serious
     - The left-plate avdd switch has its own phase pre_b, closed from phi2 start to clk rise + 20 ns,
       and opens before the emitter switches close.
     - Reference deck: lowest left plate at the end of precharge (``precharge_min_v``) and Vref_eq at
       1.08, 1.2 and 1.32 V; drift row. At 1.08 V typical the plates end 10.4 mV low, and at slow and
       85 C 19 mV low: open.
   * - DR2
     - A capacitor ratio of 8 leaves 190 to 350 ppm/C with the kit's npn13G2 card.
     - serious
     - 0.1 pF units; C_IN 8 units, C_REF2 9 units, C_REF1 chosen by a sweep of the drift deck, and
       65 units a side after a sweep on the extracted core.
     - Recorded sweeps in doc/attempts/dr2_ratio_sweep.rst and doc/attempts/dac_core_layout.rst.
       Drift row of the drawn core: 66.9 ppm/C at slow and 46.6 ppm/C at fast; typical pending
       (FC3).
   * - DR3
     - Two A devices give a 3 sigma spread of about 3.1% at slow.
     - serious
     - A, B and C are 16, 240 and 8 unit instances, each its own instance, with a dummy ring.
     - Spread row (30 samples at slow): 3 sigma 1.10% on the schematic; group-by-group mismatch runs
       (pending).
   * - DR4
     - The search timed t plus a re-arm time and could land 6 to 8 ns from 200 ns at slow.
     - serious
     - Two one-shots in turn, period exactly 2t, counted through the path that ends phi_dc, and a
       seventh window that keeps the nearer of codes k and k+1.
     - Trim rows at three corners; 64-code sweep in doc/attempts/dr4_code_sweep.rst.
   * - DR5
     - OTA1 offset enters the input about ten times and a one-polarity reference bench counts it as
       spread.
     - serious
     - Vref_eq is half the difference of the charges for the two DAC polarities; OTA1's input pair
       is sized for offset.
     - Reference deck; spread row with and without OTA1 mismatch and a conversion at 0 V (pending).
   * - DR6
     - At slow and -40 C a PMOS OTA2 at 0.54 V had 30 mV across its tail, and an NMOS comparator at
       0.54 V had no headroom.
     - serious
     - OTA1 keeps a PMOS input; OTA2 and the comparator have long-channel NMOS inputs at avdd/2; INT1
       is reset by shorting vgp to vgn and outp to outn.
     - Conversion bench headroom figures (pending); ota2_loop and startup rows, met on the schematic;
       conversion_corners row (pending).
   * - DR7
     - A stalled oscillator let calibration end silently at code 0.
     - serious
     - The controller raises cal_error for a window count out of range and for a final code that does
       not bracket the target, retries once and holds; the oscillator starts with a pulse.
     - logic_bench: stalled oscillator, unbracketed code and a retry that succeeds
       (benches/logic_bench.sv); oscillator start on transistors at slow and fast (trim bench,
       pending).
   * - DR8
     - trim_load could be overwritten by the search, a code could change within a frame, and phi_dc
       could run into phi2.
     - minor
     - trim_load is sampled once after reset, the code changes only in reset cycles, t(0) is about
       40 ns and phi_dc is forced to end with phi1.
     - logic_bench: trim_load with a host that clears after rst_n rises, the code changing only
       in reset cycles, and the frame of 2 plus 256 cycles; code 63 at slow in the trim bench
       (pending).
   * - DR9
     - The noise budget undercounted kT/C and left out OTA1's gain of ten; SNDR 77.8 dB.
     - serious
     - Each capacitor and phase is counted, OTA1's noise has its gain of C_vg/C_IN, and Cc is at least
       2.5 pF.
     - sndr bench with each noise term from ``.noise`` and a noiseless run (sqnr_db). OTA1's
       term came out 1.6 times the budget's, and the model misses 78 dB at typical and fast
       (doc/attempts/sndr_noise.rst): open, on the pending list.
   * - DR10
     - Conversion points and faults on the conversion did not fit the CI time.
     - serious
     - Each fault goes to the cheapest row that catches it; no fault reruns the conversion; each
       bench's CPU time is recorded.
     - Full sign-off run in a clean clone; CPU times in the README.
   * - R1
     - Every bench searched the trim code again at its own point, so a drift of t after start-up
       (temperature or supply after calibration) was never seen.
     - serious
     - The drift deck runs the real delay generator at one held trim code (32) over -40 to 85 C, so
       the drift of t enters the drift figure.
     - Drift row. Conversions with a code held from another temperature and supply are still open
       (listed as ``held_code_conversion`` in signoff/pending).
   * - R2
     - trim_in was specified as sampled at the rise of rst_n, an edge where the clocked controller
       cannot sample it.
     - serious
     - The controller releases reset synchronously to clk and samples trim_load and trim_in at a
       stated clk edge after the release; the port table requires them stable from before rst_n
       rises until cal_done.
     - Logic bench sequence that clears trim_in after the rise of rst_n (pending: logic bench).
   * - FC1
     - The reference and drift decks measured in cycles 1 to 3, during the start-up of the
       virtual-ground common mode. At slow and 85 C the input step read 2% high and Vref_eq
       1.1647 V against 1.1843 V once settled.
     - serious
     - The decks preset the common mode with .ic and measure on settled cycles with the same history,
       none next to a clr release. They print the common mode's change per measured cycle and give no
       Vref_eq above 1 mV.
     - Reference deck: six settling cycles, and ``cm_step_mv`` compares the two measured cycles with
       the bit high, because the DAC's polarity mismatch makes the common mode alternate with the bit
       (doc/failures.rst). 0.07 mV at typical and 0.02 mV at fast (signoff sim), 0.01 to 0.25 mV
       over the 30 mismatch samples at slow, all settled in one pass, and the spread row met at
       sigma/mean 0.0043 (CI run at commit c3cd652). The drift deck keeps the adjacent-cycle check and withholds its
       figure at typical and slow: pending (``golref:spec:drift``).
   * - FC2
     - The drift and spread decks held code 32 at every corner, where t is 270 ns at slow and 163 ns
       at fast, so the drift figure was that of an uncalibrated die.
     - serious
     - Every deck runs at the code that its own search finds at its corner. The reference and drift
       decks carry the controller's decision rule in their .control loop, so a mismatch sample keeps
       its draw.
     - Reference deck: codes 32, 25 and 41 at typical, slow and fast from its own search (signoff
       sim and the CI run's drift deck). The drift deck calibrates at each temperature end and holds
       that code, and prints the worse end: 43.0 ppm/C at fast (CI run).
   * - FC3
     - At 1.08 V OTA1's tail VDS fell to 40 to 60 mV from 55 C up, because the virtual-ground common
       mode rises to 0.64 V. The loop deck hid it with a fixed 0.35 V common mode.
     - serious
     - Open. OTA1 must keep at least 0.1 V across its tail over the measured common mode, or the
       design must hold the common mode.
     - Reference deck prints ``tail_vds_min_v`` over its measured cycles (the window was wrong before,
       doc/failures.rst): 0.141 V at typical and 0.132 V at fast (signoff sim), 0.169 to 0.175 V over
       the mismatch samples at slow and -40 C (CI run). At slow the common mode runs away from 27 C
       up (drift deck), and ota1_loop does not yet take the measured common mode. At the crossed
       corners ss and ff transistors at 1.08 V and 85 C leave 0.043 V and 0.06 mV of tail
       (doc/attempts/crossed_corners.rst): pending (``ota1_common_mode``, ``crossed_corners``).
   * - FC4
     - In oscillator mode the emitter switches followed the one-shots while pre_b held the left plates
       at avdd, so calibration drew 841 uA from avdd through the npn devices.
     - serious
     - In oscillator mode the emitter switches follow a clock-derived window (clk rise + 20 ns to clk
       fall - 10 ns) while the avdd switch is open, break before make.
     - ``make calibration`` at typical (hand run, doc/attempts/calibration_then_frame.rst): 89.8 uA
       from avdd in oscillator mode against 88.3 uA in conversion, so the short is gone. The common
       mode still steps 1.96 mV in the first conversion cycle against 1 mV: pending
       (``calibration_run``).
   * - FC5
     - The one-shot threshold was an inverter's trip point. t fell 4.4% from -40 to 85 C at slow, and
       its mismatch left about 1.3 ns sigma of t between the one-shots.
     - serious
     - The threshold is a ratio of avdd, and the comparator is biased from the bench's 1 uA.
     - Hand decks of the delay generator (doc/attempts/timing_blocks.rst): t at code 32 held moves 2.30,
       2.35 and 2.07% over -40 to 85 C and 0.71 to 0.82% over 1.08 to 1.32 V, met. The one-shot
       mismatch, about 1.0 ns at 3 sigma against 0.5 ns, is pending (``delay_mismatch``).
   * - FC6
     - rshunt=1e10 biased Vref_eq by +0.5% through the internal VBIC nodes of the separate npn
       instances.
     - serious
     - Every DAC node has a defined potential in every phase, and no bench uses rshunt.
     - No deck uses rshunt (tests/test_generated.py); reference figures recorded again without it.
   * - FC7
     - The bench's load inverters were connected input first, so they fought bit and frame and the
       frame power read 334 uW.
     - serious for power
     - Loads in the kit's pin order on a supply of their own. The conversion bench fails on a quiet
       dvdd current above 1 uA or a frame output more than 10 mV below dvdd.
     - Net test over every deck and subcircuit (tests/test_netcheck.py); the conversion command's quiet
       dvdd and frame checks (whole frame at typical: 0.006 uA, 0.13 mV, make convert); power
       110.64 uW at typical from that frame (pending until the conversion bench is in CI).
   * - FC8
     - A frame cost 95 CPU s a simulated us (6.8 hours), and the co-simulated search 23 to 32 s a us.
     - serious
     - A DAC core of 104 separate npn devices, a phase generator of hand-sized transistors switching in
       three bursts a cycle, a comparator clocked from a phase edge, a one-shot that fires once, and
       sign-off tolerances in every deck.
     - doc/attempts/frame_cpu.rst: 38 to 40 CPU s a simulated us with the revised blocks against 95;
       still six times the target after four recorded attempts, with 84% of the time in device
       evaluation, so the conversion and trim benches stay out of CI (pending rows with the measured
       rates). At sign-off tolerances the frame still stopped on a tiny step at a clk rise (34.0 us at
       typical) until its step was limited to 5 ns (doc/failures.rst).
   * - FC9
     - The window counters are gated from the clk domain, cal_error stays high after a successful
       retry, and INT2 reaches 0.53 V a side at 0.8 FS and 1.08 V.
     - minor
     - The counters count in the oscillator's domain behind a two-flop gate, and a successful retry
       clears cal_error (rtl/golref_ctrl.sv). INT2's coefficients are not scaled yet.
     - tests/test_controller.py (a stalled first window, then a clean retry; a stall through both
       passes; one-shot ends on clk edges). Pending (``int2_range``): a conversion at 0.8 FS at
       slow. The logic bench's window-edge case waits for the logic bench.
   * - RP1
     - Seven conversion points each ran a 20-minute co-simulated search, and each spread sample and
       drift end would have run one too.
     - serious
     - The co-simulated search runs only in the trim bench. The conversion command finds its code with
       the controller RTL in Icarus against short oscillator transients, and the reference and drift
       decks search in their own .control loop.
     - ``make convert``: the search kept code 32 at typical after 6 codes in 292 CPU s (hand run);
       reference and drift decks search in their own run.
   * - RP2
     - The per-bench CPU targets were 5 to 20 times below the measured rates.
     - serious
     - The budget is set from measurements of the revised design at slow.
     - README CPU table and doc/attempts/frame_cpu.rst.
   * - RP3
     - A clk synchroniser aliases the 200 ns oscillator to about 64 edges a window.
     - serious
     - The counters count in the oscillator's own domain, the gate crosses into it through two flops
       on each counting edge, and the count is read three clk cycles after the gate has closed, two
       periods of the slowest plausible oscillator.
     - tests/test_controller.py and the conversion command's search, both in Icarus. The
       co-simulated trim bench has not run a whole search on this controller (``trim_search``).
   * - RP4
     - With the emitter switches held open in oscillator mode, the common mode drains toward 0 V.
     - moderate
     - The clock-derived emitter window of FC4.
     - ``make calibration`` at typical: the common mode stays at 0.676 to 0.693 V through oscillator
       mode, 10 to 25 mV above its conversion value, instead of draining. The first conversion
       cycle's step fell from 4.2 mV to 1.96 mV with a wider reset switch, and is pending
       (``calibration_run``).
   * - CR1
     - A frame at typical and at the six corner points took 9269 to 10 498 CPU s, 83% of it device
       evaluation at about 7 ms a Newton iteration and 6300 iterations a simulated us, so no
       conversion row can be signed off in CI.
     - serious
     - Open. The frame's device and iteration budgets (about 220 MOS, a preset start) are not built
       yet.
     - ``conversion_typical``, ``conversion_corners``, ``power`` and ``model_agreement``, pending.
   * - CR2
     - At slow and -40 C the frame converts 0.492% of FS below the reference deck's prediction, at
       typical and -40 C 0.159%, and hot at most 0.012%.
     - serious
     - Open. The cause has not been traced from the frame's waveforms yet.
     - ``conversion_corners``, pending, with the hand runs of doc/conversion.rst.
   * - CR3
     - CI spent 406 CPU minutes before any conversion: reference samples of 6.5 to 9.9 minutes, drift
       33 to 39 minutes a corner, start-up 13 to 15 minutes.
     - serious
     - Open for the reference, drift and start-up decks of the models configuration. The drawn DAC
       core's drift bench runs the extracted core and the first integrator alone (RB1).
     - README CPU table and the timed CI run.
   * - CR4
     - The lockstep co-simulated trim search costs 4 to 7 CPU hours a corner.
     - serious
     - Open. The search by relaxation against oscillator transients is not built into the trim bench
       yet.
     - ``trim_search``, ``trim_range_low`` and ``trim_range_high``, pending.
   * - RB1
     - Once the DAC core is drawn, drift runs in both configurations, and six whole-path drift runs
       with the other benches do not fit 100 minutes of CI on 8 cores.
     - serious
     - The analog configuration's drift bench (benches/drift_core.sp) simulates the extracted DAC core
       with the first integrator only, driven by the bench's own phases through 1 kohm with t set at
       200 ns, without the phase generator, delay generator, comparator or search. The models
       configuration keeps the whole reference path with its calibrated code.
     - ``golref_dac_core`` drift bench at three corners (6 to 10 minutes of CPU a corner) and the
       timed CI run in the README.
   * - RB2
     - A 60-minute corner point needs about 2500 Newton iterations a simulated us with 220 MOS, near
       the 2200 floor measured with every timing block ideal.
     - serious
     - Open. The 20-cycle measurement at slow on the extracted core is recorded in
       doc/attempts/extracted_core_cpu.rst; the iteration budget per block is later work.
     - ``conversion_corners``, pending.
   * - RB3
     - The reference sample already used its levers (a preset common mode, 3.3 periods of oscillator,
       measurement from cycle 6), so 3 minutes a sample cannot be reached by them.
     - serious
     - Open. The targets of the reference, drift and start-up decks follow the frame's device budget.
     - README CPU table.
   * - RB4
     - The extracted netlist holds every device that Magic extracts, so a dummy ring of npn13G2 would
       add 0.5 to 0.8 ms an iteration wherever the extracted core is simulated.
     - serious
     - Both configurations simulate the project's own extracted netlist, written in the build by
       golref.extracted from Magic's by dropping every device whose terminals all sit on one net:
       76 dummy npn13G2 and 124 dummy capacitor units. signoff checks that it matches the schematic
       and holds at least half of Magic's capacitance.
     - tests/test_extracted.py; LVS and extraction of ``golref_dac_core``; the CPU of the extracted
       benches in the README.
   * - RB5
     - The search sets half the oscillator period, which runs 0.80 ns (typical) to 1.23 ns (slow)
       longer than t, so a slow die can land 5.14 ns from 200 ns.
     - moderate
     - The target count is 318 in a 64-cycle window, a half period of 201.26 ns, in the
       controller and in the search of the reference and drift decks. The budget's line for the gap
       becomes the gap's distance from 1.26 ns. Read between the simulated codes near t = 200 ns,
       the gap is 0.86 ns at typical, about 1.2 ns at slow and about 0.7 ns at fast, so the sum is
       3.0 + 0.63 + 0.5 + 0.06 = 4.2 ns at slow and about 2.0 + 0.63 + 0.5 + 0.56 = 3.7 ns at
       fast.
     - ``trim_model`` at every corner, which judges the width of phi_dc simulated at the kept code;
       ``trim_search`` pending.
