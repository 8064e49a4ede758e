Design review
=============

The plan of golref was reviewed before design by reviewers who had no part in it, working concrete
cases by reading. A second reading of the plan against the specification added cases R1 and R2. Each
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
     - 0.1 pF units; C_IN 8 units, C_REF2 9 units, C_REF1 chosen by a sweep of the drift deck.
     - Recorded sweep in doc/attempts/dr2_ratio_sweep.rst; drift row (on the extracted core: pending).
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
     - Logic bench cases (pending); oscillator start on transistors at slow and fast (trim bench).
   * - DR8
     - trim_load could be overwritten by the search, a code could change within a frame, and phi_dc
       could run into phi2.
     - minor
     - trim_load is sampled once after reset, the code changes only in reset cycles, t(0) is about
       40 ns and phi_dc is forced to end with phi1.
     - Logic bench sequences (pending); code 63 at slow in the trim bench.
   * - DR9
     - The noise budget undercounted kT/C and left out OTA1's gain of ten; SNDR 77.8 dB.
     - serious
     - Each capacitor and phase is counted, OTA1's noise has its gain of C_vg/C_IN, and Cc is at least
       2.5 pF.
     - sndr row with each noise term, and a noiseless model run (pending: model).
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
