Revised DAC core and reference decks
====================================

The DAC core now holds one npn13G2 instance for every matched device: 16 A devices of Nx = 1,
80 B devices of Nx = 3 (240 emitter units, so the emitter area ratio stays 15) and 8 C devices of
Nx = 1. The dummy ring is left to the layout, because shorted dummies carry no current and are
dropped by LVS. Each of C_REF1, C_REF2 and C_IN, and C_INT1 in INT1, is one cap_cmim instance of
the array's whole area. The kit scales the capacitor mismatch as 1%/sqrt(area) per instance, so
one instance has the statistics of its unit array, and its side is chosen so that area and sidewall
together give the capacitance of the 0.1 pF units at typical.

Each emitter node is tied to its own left plate by a minimum PMOS driven by dc. Outside phi_dc
the junction then sees zero volts and no emitter node floats. The tie overlaps the emitter switch
for a moment at each edge of dc, which costs nothing: at the start of phi_dc the CB discharge
forgets its starting voltage, and at the end rp has already opened, so the sampled charge on the
right plate is fixed.

Device count
------------

.. list-table::
   :header-rows: 1

   * - Block
     - npn13G2
     - MOS
     - cap_cmim
     - rppd
   * - golref_dac_core, revised
     - 104
     - 29
     - 6
     - 0
   * - golref_dac_core, first cut
     - 336 (72 dummies)
     - 26
     - 162
     - 0
   * - golref_int1 with its leaves, revised
     - 104
     - 85
     - 22
     - 2

B as 80 or 48 devices
---------------------

B stays at 80 devices of Nx = 3. With the kit's 10% area sigma for every instance, sigma(dVBE)
is VT times the root sum of 10%/sqrt(16) and 10%/sqrt(80), 0.55 mV at -40 C, and times
C_REF1/C_IN it is about 0.38% of Vref_eq. The C devices add about 0.07%. That is a sigma/mean
near 0.0038. With 48 devices of Nx = 5 the B term grows to 1.44% and the estimate to about 0.0041,
above the 0.004 that a 20% margin against the 0.005 limit allows. This is an estimate from the
model cards. The spread row (30 samples at slow) has not been run on the revised core.

How the decks measure
---------------------

Both decks find their own trim code first, in the same ngspice run, so that a mismatch sample keeps
its draw. Each search step is a short oscillator-mode transient (osc high, clk held high after its
first rise so that the avdd switch stays open) of the deck's own delay and phase generators. The
deck times one full oscillator period from the second to the third rising edge of tick, takes t as
half of it and counts floor(64 us / t). The decision rule is that of golref_ctrl: six steps from
the top bit keep a bit when the count is at least 320, and a seventh window keeps the nearer of
codes k and k+1, comparing distances in t.

The measurement then runs in conversion mode from a preset state: the virtual grounds at their
charge-balance common mode (a function of supply and temperature), OTA1's outputs at avdd/2 and
its common-mode feedback node near its settled value. No clr is applied, so no measured cycle
follows a clr release. Cycles 0 and 1 settle. Cycle 2 carries the bit high, cycle 3 the bit low and
cycle 4 the bit high with the known input (0.5 V), so cycles 2 and 4 have the same history. u1 is
sampled in phi1 of each cycle, and Vref_eq is half the difference of the two DAC steps against the
input step. The common mode of the virtual grounds is sampled at the same instants. If it moves by
more than 1 mV in a cycle before the input cycle, the run is repeated once from the state it
reached at the end of the last phi2 before the input cycle. vref_v is printed only when the
common mode has settled.

The drift deck calibrates at -40 C and at 85 C, holds each code over -40, 27 and 85 C and prints
the worse of the two box-method figures. A code found at both ends is measured once.

Results
-------

Figures are from the schematic, nominal (no mismatch), with the signoff command's corner
settings (``signoff sim signoff/golref.toml reference --corner CORNER --samples 0``).

.. list-table:: Reference deck on the revised DAC core (schematic, nominal)
   :header-rows: 1

   * - Corner
     - trim_code
     - t_ns
     - vref_v
     - cm_step_mv
     - Common mode (V)
     - tail_vds_min_v
     - precharge_min_v
     - CPU
   * - typical
     - 31
     - 196.42
     - 1.17336
     - 0.42
     - 0.667
     - 0.142
     - 1.1932
     - 11 min 31 s
   * - slow
     - 21
     - 196.91
     - 1.18147
     - 0.78
     - 0.442
     - 0.169
     - 1.0771
     - 11 min 37 s
   * - slow, earlier preset
     - 21
     - 196.88
     - not printed (1.18149 from the steps)
     - 1.53
     - 0.444
     - 0.166
     - 1.0770
     - 20 min 26 s
   * - fast
     - 41
     - 198.45
     - not printed (1.14322 from the steps)
     - 1.81
     - 0.865
     - 0.133
     - 1.3157
     - 15 min 30 s

The typical row comes from the committed deck, and its measurement settled in the first pass. An
earlier version without the .nodeset (each operating point needing source stepping) read
1.17334 V with a common-mode step of 0.61 mV in 11 min 42 s. The first slow row comes from the
committed deck and settled in the first pass. The rows marked as earlier and the fast row come
from the deck with OTA1's feedback node preset at 0.711 + 0.6 (vdd - 1.2) V, which was changed to
0.711 + 1.5 (vdd - 1.2) V after the slow corner settled near 0.53 V. Both needed the second pass
(11 mV and 23 mV in the first) and still moved by more than 1 mV a cycle, so neither printed
vref_v. A hand run of the committed deck at fast (``build/ref_fast2``, 12 min 56 s) moved 11.7 mV in its
first pass and 2.05 mV then 0.02 mV in its second, so it printed no vref_v either (code 41,
t 198.48 ns, tail VDS 0.132 V, common mode 0.866 V). One more settling cycle would likely pass. The oscillator-mode t at the kept code (196.83, 197.25 and 198.54 ns)
agrees with the phi_dc width in conversion mode within 0.4 ns at every corner.

The CPU time is far above the one-minute target for a mismatch sample. Each of the seven search
transients (0.4 to 0.9 us of oscillator mode) takes about a minute, at 2400 time points, and the
5.45 us measurement takes four to five minutes a pass, at about 2000 time points a simulated us.
The cost lies in the kit-cell phase generator and the delay generator, which switch at instants of
their own. The device count of the revised core removes 232 npn13G2 instances and 156 capacitor
nodes from every run.

Settling at slow
----------------

A 14-cycle run at slow and -40 C at code 21 with no input (``build/settle_slow``, hand run with the
slow corner's model sections) started from the committed presets: virtual grounds at 0.450 V,
OTA1's outputs at 0.54 V and its feedback node at 0.531 V. The common mode in phi1 read 0.4522,
0.4464, 0.4433, 0.4430 and 0.4423 V over cycles 0 to 4 and then alternated between 0.4422 and
0.4427 V with the bit. OTA1's output common mode settled at 0.5347 V and its feedback node at
0.5300 V. The run took 13 min 30 s of CPU for 14.45 us.

Drift deck
----------

The drift deck was run at slow (``signoff sim signoff/golref.toml drift --corner slow
--samples 0``). The search at -40 C found code 21. It did not reach a figure, because the common
mode did not settle:

.. list-table:: Drift deck at slow, code 21 calibrated at -40 C (schematic)
   :header-rows: 1

   * - Temperature
     - Vref_eq from the steps (V)
     - cm step (mV)
     - Common mode (V)
     - dVBE (V)
     - VBE_C (V)
     - t (ns)
   * - -40 C
     - 1.18149
     - 1.53
     - 0.444
     - 0.04684
     - 0.66394
     - 196.88
   * - 27 C
     - 1.19274
     - 27.5
     - 0.757
     - 0.06319
     - 0.55684
     - 191.67
   * - 85 C
     - 1.19354
     - 47.2
     - 0.653
     - 0.07742
     - 0.46042
     - 190.31

At 27 C and 85 C the virtual-ground common mode kept moving by tens of mV a cycle even after the
second preset, which is OTA1 losing its tail at 1.08 V (see the design failures). The box over
these three unsettled points would be 81 ppm/C, which is not a measurement. The run was stopped
before the search at 85 C. The C_REF1 sweep on the revised core therefore was not
run: it needs settled drift runs at all three corners.
