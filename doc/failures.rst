Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic
simulations in ngspice with the kit's models.

OTA1
----

DC gain only 60 dB
  The kit's NMOS loads had a low gm/gds at the first stage's drain voltages. Longer and wider loads,
  a small cross-coupled pair that cancels about two thirds of the output conductance, and shorter
  averaging devices raised the loaded gain to 75.6 to 79.1 dB over the corners.

Phase margin 49 degrees
  The second stage ran in strong inversion and its pole came too close to the unity-gain frequency.
  A second stage in moderate inversion with a nulling resistor of about 13 kohm gives 66 to 82 degrees.

Over the power budget with the real bias
  golref_bias delivers about 1.13 uA instead of 1 uA, so OTA1 drew 64.7 uW and OTA2 21.7 uW. The
  tail and second-stage ratios were cut to 54.5 uW and 17.4 uW at typical.

Static common-mode error of 5 to 30 mV
  The switched-capacitor feedback settled on the load-gate voltage of a branch that did not match the
  output stage. A replica branch made of fingers of the output devices' width, with a diode 5 to 7%
  wider, leaves at most 8.4 mV.

Gate leakage at 85 C
  80 um long triode devices leaked enough gate current to move a gate node by 30 mV. They are now
  40 um long, which leaves about 7 mV.

OTA2
----

Dead start with both outputs near vss
  During reset both outputs could settle near vss with the second stage off. A bleed of 0.25 uA a
  side starts it.

Comparator
----------

Memory offset of about 4 mV
  The latch's precharge kicked the floating nodes of the passive sum. The sum now samples so that the
  hold in phase 2 erases the kick every cycle.

Decision repeated the previous one
  With the latch clocked from the precharge end and 0.96 mV at its inputs (slow, -40 C, 1.08 V), bit
  stayed high while the input changed sign every cycle. The set-reset latch loaded oa and ob
  differently in each of its states, which biased the next decision toward the last. Equal
  inverters between the StrongARM outputs and the set-reset latch remove the bias, and bit now
  follows the sign in every cycle.

Benches
-------

Operating point fails at slow inside the non-overlap gap
  Floating capacitor nodes have too little leakage at -40 C for the operating point to converge when a
  run starts inside the 10 ns gap. Benches start in phi1 or phi2.

Loop deck found a wrong operating point
  The common-mode loop's sense node floated and its servo was unclamped. The servo in the deck is now
  clamped.

DAC core and first integrator
-----------------------------

Time step too small on an A device at clock edges
  Gear integration and plain trapezoidal integration both stalled on the npn13G2 devices of
  branch A. Damped trapezoidal integration (xmu=0.4), with a reset before each temperature of the
  drift deck, runs in the reference and drift decks. In the whole converter the same stall still
  appears (see doc/attempts/conversion_cpu.rst); it is open.

Vref_eq read 0.15 to 0.2% low
  The default chgtol of 10 fC let single cycles err by about 0.3 mV of u1 with gear integration.
  chgtol=1e-16 with trapezoidal integration agrees with a reltol=1e-5 run within 0.01%.

Precharge 13 mV short at slow
  The 4 um precharge PMOS could not restore the left plates in the few ns between rp rising and
  pre_b rising. A and B now have 16 um devices, and C and its vss twin 4 um.

Operating point failed in 29 of 30 mismatch samples at slow
  Floating nodes left the operating point without a solution, and the one sample that ran read the
  input charge 7% low. rshunt=1e10 cured both but biased Vref_eq by 0.5%, because every internal
  VBIC node leaked through its shunt. The emitters are now tied to their plates outside phi_dc,
  the decks preset the nodes that float at DC (virtual grounds, OTA1 outputs and common-mode
  feedback node, C_IN plates) with .ic, and no deck uses rshunt.

Operating point ended in NaN at slow and -40 C
  Without rshunt the operating point of the reference deck failed at slow and -40 C after gmin and
  source stepping, and the message named an A device. The DAC core and INT1 alone converged, and so
  did the delay and phase generators each alone; only their loop through tick failed. A .nodeset
  of tick, done_a, done_b and dc at the idle state lets gmin stepping converge, in about 3 s
  instead of 15 s at typical.

Operating point slow with every floating node preset
  Presetting OTA1's outputs and common-mode feedback node with .ic made the operating point need
  source stepping (about 15 s a run at typical against 4 s with the virtual grounds alone). The
  .nodeset above cures it with every preset kept.

Search cleared every bit
  The reference deck's search dropped the window count before it judged the bit (the count lived in
  the transient's plot, which was destroyed first), so every step cleared its bit. The plot is now
  destroyed only after the step's decision.

Common mode still falls 1.5 mV a cycle at slow and -40 C
  At slow the first measurement, preset from the supply and temperature, moved the virtual-ground
  common mode by 11 mV in a cycle, mostly because OTA1's common-mode feedback node was preset at
  0.64 V and settled near 0.53 V. Run again from its own state at the end of the last phi2 before
  the input cycle, it still fell by 1.1 and 1.5 mV in the two cycles before the input, so vref_v is
  not printed at slow. Vref_eq read 1.18153 V in the first run and 1.18149 V in the second, so the
  motion itself moves Vref_eq by less than 0.01%. The second preset came from a state that had
  not settled (OTA1's outputs at 0.515 V against 0.535 V settled). A 14-cycle run at slow and
  -40 C from the feedback node preset at 0.53 V settled within three cycles, after which the
  common mode alternates by 0.5 mV with the bit, so the deck now presets that node from
  0.711 + 1.5 (vdd - 1.2) V. The slow reference deck then settled in its first pass (0.78 mV a
  cycle, Vref_eq 1.18147 V). At fast the second pass still moved 2.05 mV in its first cycle and
  0.02 mV in the next, so fast is open.

Virtual-ground common mode runs away at slow and 27 C
  The drift deck at slow (1.08 V) and 27 C found the virtual-ground common mode near 0.76 V and
  still moving by 37 mV a cycle from the preset and by 28 mV a cycle after the second preset, so
  OTA1 does not hold its inputs there. This is the loss of OTA1's tail headroom at 1.08 V from room
  temperature up. The drift at slow cannot be measured until OTA1 keeps its tail or the common
  mode is held by the design. Open.

Input cycle moves the common mode by 4.6 mV
  At typical the virtual-ground common mode moved by 0.3 to 0.7 mV in each cycle without input and
  by 4.6 mV across the cycle that integrates the known input. That step follows from the input
  charge itself and comes after the cycle is integrated, so the settling figure (cm_step_mv) is
  taken over the cycles before it.

Drift of 98 ppm/C at slow
  Vref_eq falls from 1.1791 V at -40 C to 1.1647 V at 85 C. The input-path step, which is
  C_IN/C_INT1 and should not move, rises from 0.1001 to 0.1020 over the same range, so the error
  lies in the input path or in OTA1's settling rather than in the bandgap. Open.

Delay generator, phase generator and controller
-----------------------------------------------

Trim switches wired wrong
  The MOS terminals were in the wrong order, so a gate sat on a string node and the RC node stuck
  at 40 mV. The terminals are now in d g s b order.

done with the wrong polarity
  done was high while idle. A three-inverter output buffer gives the right polarity.

Simulation ten times slower with 140 unit rppd instances
  One rppd a trim segment restores the speed.

Non-monotonic carry from 31 to 32
  t(31) was 210.9 ns against t(32) 199.5 ns, because the substrate capacitance of shorted segments
  sat on the RC node. The segments now sit at the drive end, with lengths from simulated bit
  weights. The step from 15 to 16 (9.2 ns) is still uneven.

t 7.5 ns short without a step limit
  Without a 2 ns step limit, t came out 193.5 ns against 201.0 ns at code 32, because the
  inverter threshold of the first one-shot was crossed between steps. The rebuilt one-shot has a
  comparator, and a 5 ns limit moves t by at most 0.25 ns against 2 ns, so the trim decks now limit
  the step to 5 ns.

Dead controller in co-simulation
  ngspice does not expand $ROOT inside an included file, so d_cosim could not open the compiled
  controller and the run went on without it. The trim command writes the path in and fails on the
  message.

Co-simulation reported a time reversal
  The Icarus shim prints "Error: time reversal" when ngspice backs up about 1 ps at a clk edge. The
  trim command accepts that one message.

Comparator slow and drifting with the ramp near avdd
  The first rebuilt one-shot ramped up from 0.6 avdd against a threshold of 0.85 avdd on an NMOS
  pair with a PMOS mirror. The pair's drains sat within 0.2 V of its sources, so the comparator
  took 8 ns at -40 C and 14 ns at 85 C, and t at code 32 spanned 4.9% over temperature and 2.9%
  over supply (typical). Doubling its current made it slower still. The ramp now falls from 0.4
  avdd toward vss against 0.15 avdd on a PMOS pair, and NMOS switches trim the string. The
  comparator takes 7.6 to 8.9 ns over temperature, and t spans 2.2% over temperature at typical.

One-shot a 1 ns longer than b
  Without mismatch, one-shot a timed 0.98 ns longer than b in oscillator mode. The comparator's
  input and output were reset through two series devices whose order favoured one side, and the
  input was reset to avdd, so it dumped about 25 fC into the ramp at every start. One gate for both
  one-shots now drives the reset, and the input is reset to 0.4 avdd from the threshold divider.
  The two one-shots now differ by 0.11 ns.

Idle current of 48 uA
  Pulling the comparator's output to avdd between one-shots drove it above the tail node, so
  current ran backward through the threshold-side input device. The reset now holds the second
  stage's output low instead, and the idle current is 14.3 uA at typical.

Operating point failed at ss, -40 C and 1.2 V
  The first rebuilt one-shot (ramp near avdd) gave no operating point with golref_phases at that
  point, while gmin and source stepping both failed. It converges with the present one-shot, and
  the cause was not traced.

t moves 1.1 to 1.3% over supply
  At code 32 and typical, t is 201.08 ns at 1.08 V and 198.80 ns at 1.32 V, against the 1% that
  the design aims at (1.25% at slow, 1.13% at fast). Most of it is the comparator's delay, whose
  bias current follows avdd. It is not fixed yet.

One-shot mismatch of about 1 ns at 3 sigma
  Six mismatch samples at typical put the difference between the one-shots at 0.35 ns one sigma,
  against 0.5 ns at 3 sigma that the design aims at. It is not fixed yet.

Frame-like decks still cost 7 to 16 s of CPU a simulated us
  The rebuilt phase and delay generators with their switch-gate loads take about 1000 time points
  a simulated us in conversion mode and 2400 in oscillator mode, at 1.7 ms an iteration. Each
  burst of ordered edges costs 200 to 300 points and each one-shot end about 290, because every
  gate in a chain switches at its own instant inside the burst. The co-simulated search therefore
  does not fit 30 CPU minutes. It is not fixed yet.

Integration
-----------

Floating emitter nodes of the DAC core
  Outside phi_dc the emitter nodes of the 264 npn13G2 devices floated. With every device its own
  instance, the whole converter then advanced about 1 us in 22 CPU minutes. Each emitter node is
  now tied to its own left plate by a PMOS on dc, so VBE is zero outside phi_dc. The reference deck
  runs without rshunt at typical with it; the whole converter has not been run again.

XSPICE slows the whole transient
  Any XSPICE instance, even one bridge on a separate source, makes ngspice take about four times as
  many time points. The conversion frame replays the controller's outputs from its RTL instead of
  co-simulating it; the trim search still co-simulates, because its counts feed back.

Integrators left running in reset
  The controller held clr low in reset and during calibration, so the integrators drifted until
  the first frame. clr is now high whenever no frame runs.

Conversion bench
----------------

Load inverters fought the converter
  The frame and start-up benches connected the kit inverter input first, but the kit's pin order
  is Y A VDD VSS. The bit load drove bit from a floating input against the comparator, and the
  frame load fought the controller's frame buffer, so the first cut recorded 334 uW. Both loads now
  sit on their real inputs and on a supply of their own (load_vdd), so the power figure holds only
  avdd and dvdd. A unit test (tests/test_netcheck.py) flattens every bench, every subcircuit file
  and every deck that the commands write, and fails when a kit cell's output shares its net with
  another driver or a kit cell's input is undriven. The first cut's start-up bench is kept as a
  case that must fail.

Calibration run crawled at its first clk edge
  With the trim code applied from time 0, the operating point needed gmin stepping and the
  transient then advanced about 0.1 ns in two CPU minutes at the first clk rise. The run now starts
  at code 0 and sets the code together with osc, as the controller's search does, and the first
  microsecond takes about two CPU minutes.

Hand runs at the simulator's default reltol
  signoff puts the configuration's simulator options (reltol 1e-4) into every header, but the
  header that the commands write for a run by hand did not, so ``make convert`` ran the reference
  deck at reltol 1e-3. It stopped on a time step too small at 2.2 us at typical, and its step-
  limited rerun left the common mode moving by about 100 mV a cycle. The hand header now reads the
  options from signoff/golref.toml, and a unit test checks it.

Frame stopped at a clk rise after a quiet phi2
  At typical and code 32 the frame deck stopped with a time step too small at the clk rise at
  34.0 us (reltol 1e-4), and at 36.0 us at reltol 1e-5. In both the step had grown to its 50 ns
  limit through the quiet end of phi2, and every retry of the first step after the clk edge failed
  down to 6e-20 s, naming an A device. The same deck with a 5 ns step limit ran its whole 46 us
  at 38.5 CPU s a simulated us, against 37.6 for the first 24 us without it, so the frame and
  calibration decks now limit the step to 5 ns. A 2 ns limit ran at about 43 s a us and was stopped
  once the 5 ns run had passed 34 us.

Controller
----------

Calibration failed at typical with t(32) at 200.38 ns
  One window counts about 319.4 one-shot ends at 200.38 ns, so it reads 320 or 319 depending on
  the oscillator's phase. The search kept code 32 on a count of 320, the seventh window counted it
  again at 319, and the bracket check, which wanted at least 320, raised cal_error and retried into
  the same result. The check now allows one count either side of the target. The distances that
  choose between codes k and k+1 are clamped at zero, because an unsigned difference wrapped and
  chose code 33.

t moved 1.1 to 1.3% over the supply range
  The delay generator's comparator drew its bias through an rppd from avdd, so its current and its
  delay followed the supply, and t at a held code moved 1.14 to 1.25% from 1.08 to
  1.32 V against 1%. The comparator now mirrors the 1 uA ib_delay sink of golref_bias, which set
  nothing before, and t moves 0.71 to 0.82% (doc/attempts/timing_blocks.rst).

Common mode left off its conversion value by the reset cycles
  The first conversion cycle after calibration moved the virtual-ground common mode by 4.2 mV,
  against 1 mV, and it did so without oscillator mode too. In the reset cycles clr shorted the
  virtual grounds through a 1 um and 2 um transmission gate, which equalized the step of up to
  170 mV that phi2 puts across OTA1's inputs too slowly, and the common mode ended each reset
  cycle 4 to 19 mV from the last, as the comparator's decisions fell. An 8 um and 16 um gate
  leaves at most 0.50 mV between reset cycles and 0.14 mV in the first conversion cycle
  (doc/attempts/calibration_then_frame.rst).

Window counters gated from the clk domain
  The counters ran on tick but took their gate straight from the clk domain, so a one-shot end
  that met a gate edge could leave a counter half updated, up to 32 counts off. A failed first
  search that succeeded on its retry also left cal_error high. The gate now crosses into each
  counting edge's domain through two flops, the count is read three clk cycles after the gate
  closes, and a successful search clears cal_error. Each window step is three cycles longer, so
  the search takes 518 us from reset instead of 497.

Oscillator deck without an operating point at ss, 1.32 V and -40 C
  The short oscillator transient, which the conversion command's search runs at each code, applied
  full supply at time zero. At the crossing of slow transistors with the high supply and the cold
  end, gmin and source stepping both failed on the undecided latches of the delay and phase
  generators. The deck now ramps avdd, dvdd and the trim inputs from 0 V in 0.1 us, before the
  clock starts, and reads the same t(32) of 200.380 ns at typical as before.

Start-up missed at typical and fast after the rebuild
  With the revised DAC core and the rebuilt timing blocks, OTA1's output common mode settled 11 mV
  below avdd/2 at typical and 10 mV at fast, so the start-up bench never saw it within 10 mV
  (24.45 us against 20 us); vcm itself was only 1.3 mV low. The replica diode of the common-mode
  feedback went from 4.2 um to 3.8 um, which leaves 2.8, 0.3 and 0.5 mV at typical, slow and fast
  and settles in 6.45, 6.45 and 5.45 us (signoff sim, startup). 3.4 um overshot to 10.5 mV at fast.

Common mode unsettled at the hot end
  With the settled reference and drift decks, the virtual-ground common mode still moves 4.4 mV a
  cycle at typical and 85 C and 4 to 38 mV at slow from 27 C up, so those runs print no figure.
  The common mode rises to 0.86 V at 85 C, where OTA1's PMOS input pair has little tail headroom
  left. Open: OTA1 must hold its tail over the measured common mode, or the design must hold the
  common mode.

OTA1's tail headroom read over the wrong window
  The reference deck ended the window of its tail measure at a vector set before its last
  transient. ngspice keeps such a vector in the plot where it was set, so a run with a fixed code
  failed the measure, and a run that searched its code read the value set before its first
  transient and measured over a window that ended before it began. The tail headroom figures
  recorded before this fix are therefore not valid. The window end is now set after the transient,
  and the deck reads 0.141 V at typical, 0.132 V at fast and 0.169 to 0.175 V over the mismatch
  samples at slow.

Mismatch samples read as unsettled
  In 24 of 30 mismatch samples at slow and -40 C the reference deck printed no Vref_eq, because the
  common mode moved more than 1 mV from one measured cycle to the next. Two samples rerun by hand
  showed why. A mismatch between the DAC's two polarities makes the common mode alternate with the
  bit by 0.5 to 5 mV, which the check read as settling, and the common mode of a sample lies up to
  about 12 mV from the preset and closes only about 30% of the gap a cycle, so two settling cycles
  were too few. The deck now settles for six cycles and compares the two measured cycles that carry
  the bit high, whose whole difference must stay within 1 mV. One sample then stopped on a tiny step
  in its longer transient, so the measured transient is limited to 5 ns steps as in the frame. In
  the next CI run all 30 samples settled in one pass (0.01 to 0.29 mV) and the spread row was met.

DAC core layout
---------------

The figures of this section come from the extracted layout.

No npn extracted from the array
  The first npn array drew one pSD box over every device. The npn13G2 PCell's own pSD is a ring
  with a hole over the transistor, so the box turned the collector diffusion into p+. DRC passed,
  but Magic found no npn and shorted lefta, leftb and leftc to the substrate. pSD is now drawn only
  in the gaps between device outlines.

Untied npn substrate
  LVS reported an untied substrate on a lone npn13G2, because the PCell's 0.5 um tie ring has no
  contacts. Every device's ring is now contacted and strapped to vss on Metal1.

Capacitor dummies on floating nets
  The first capacitor array left its outer dummies on local nets. LVS still passed, because it
  drops shorted dummies, and the fault showed only in the extracted netlist. Both plates of every
  dummy now sit on vss.

Left plates coupled to the right plates by the array's routing
  The first capacitor array routed each row on 0.26 um Metal3 lanes at 0.5 um pitch, the width of
  the array next to lanes of other nets. leftc coupled 96 fF to righta (6% of C_REF2) and 29 fF to
  rinp, so Vref_eq fell with temperature and the extracted core drifted 124 ppm/C at fast. The array
  now has an 18 um pitch, beyond the extraction's side halo, with straps inside each half row and
  a shielded centre trunk, and no two signal nets couple by more than 0.21 fF there.

Drift null moved on the extracted core
  With the array revised, the extracted core still drifted 75.9 ppm/C at fast and 40.1 ppm/C at slow
  with 64 C_REF1 units a side. One unit more a side gives 46.6 and 66.9 ppm/C.

Extracted netlist written from itself
  Once the configurations named the project's extracted netlist, ``signoff extract`` returned that
  netlist instead of Magic's, so the build dropped no dummies and kept a stale layout's
  capacitance. Magic's netlist now comes from layout/magic_extract.toml, which names no netlist of
  the project's.

Model and its benches
---------------------

t table off by up to 6.9 ns at code 63
  The model's first t table added the steps of the single bits to code 0. At code 63 the sum
  overshot the simulated t by 5.5 ns at typical, 6.9 ns at slow and 5.6 ns at fast, because the
  comparator that ends a one-shot responds faster on the steep ramps of the low codes, and every
  single-bit step counts that delay change again. The search still runs on the table, and the
  width of phi_dc at the kept code is now simulated in its own conversion-mode cycle (1.67 ns
  from the table at code 41, fast).

Model offset of 7 mV from the reference deck's single steps
  The reference deck's steps with the bit high and low, taken from u1 = 0 in successive cycles,
  differed by 2.9 mV of u1 at typical, which the model would have integrated as an input offset
  of 7 mV. The whole transistor frame shows no such offset, so the step pair carries the previous
  cycle's history. The model takes the DAC step of either sign from the deck's half difference,
  which is Vref_eq itself.

SNDR below 78 dB
  OTA1's noise reaches the input through C_vg / C_IN = 10.5 and came out at 548 uV a cycle at
  typical, 1.6 times the budget. With the 15-bit rounding and the loop's residual (SQNR 82.6 dB)
  the model gives 77.9 dB at typical and 77.2 dB at fast. Not fixed: three attempts on OTA1 are in
  doc/attempts/sndr_noise.rst, and the noise goes with OTA1's rebuild for its tail headroom.

Count target
------------

A stall into the retry's first window
  With the target at 318 counts, an oscillator stalled for 100 us after reset also reaches into
  the retry's first window. That window's short count drops bit 5, the search ends
  at codes 31 and 32, both above the target, and the bracket check raises cal_error a second
  time, so the controller holds. This is the designed response to a window that the oscillator
  did not fill. The unit test now stalls for 80 us, through the first window only, for the retry
  that succeeds, and a second test keeps the 100 us stall and expects cal_error.
