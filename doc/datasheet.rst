golref datasheet
================

golref is a self-calibrating incremental delta-sigma ADC for monitor voltages on IHP SG13G2. It
converts one differential input into a 15-bit offset-binary code against an equivalent reference
near 1.18 V, and it needs neither a reference buffer nor a decoupling capacitor, because its
bandgap is built into the first integrator. Every cycle, capacitors precharged to avdd discharge
for a time t of 200 ns through diode-connected npn13G2 devices, and their PTAT and CTAT charges
are dumped straight into the first integrator's virtual ground. A controller calibrates t at
start-up by running the RC delay generator as an oscillator.

The loop is a second-order, 1-bit cascade of integrators with feed-forward. One conversion resets
both integrators, runs 256 cycles at 1 MHz and is decoded by second-order counting:

.. math::

   \mathrm{code} = 2^{14}\left(1 + \frac{v_{in}}{V_{ref,eq}}\right),\qquad
   \frac{v_{in}}{V_{ref,eq}} = \frac{\sum_{k}\sum_{j<k} (2 b_j - 1)}{M(M-1)/2},\ M = 256

Full scale (FS) is Vref_eq, which is 2^14 codes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - avdd, dvdd, vss
     - supply
     - analog and logic supplies, 1.08 to 1.32 V, with a common ground; dvdd must equal avdd,
       because the phase generator on dvdd switches PMOS devices whose sources are on avdd
   * - vinp, vinn
     - input
     - differential input, common mode avdd/2 within 0.1 V; drive each input through at most
       1 kohm, as every figure is measured (C_IN is sampled with no buffer)
   * - ibias
     - input
     - 1 uA into a diode-connected NMOS
   * - clk
     - input
     - 1 MHz reference clock
   * - rst_n
     - input
     - reset, low active; its release is synchronised to clk and starts calibration
   * - trim_load, trim_in[5:0]
     - input
     - sampled at the third clk rise after rst_n rises and stable from before rst_n rises until
       cal_done; trim_load loads trim_in and skips the search
   * - bit
     - output
     - comparator decision, valid from 18 to 30 ns after clk rise until the next decision
   * - frame
     - output
     - high during the 256 conversion cycles of each frame
   * - cal_done, cal_error
     - output
     - end of calibration; failed calibration after one retry
   * - trim[5:0]
     - output
     - trim code in use

Operation
---------

The default conditions are avdd = dvdd = 1.2 V, 27 C, clk at 1 MHz and ibias at 1 uA. The
specification's corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, passives and
npn13G2 at their worst case) and fast (ff, 1.32 V, 85 C, best case).

After rst_n rises, the controller runs the delay generator as an oscillator whose half period is
one one-shot, and counts both edges of its output over 64 clk cycles for each step. Six
successive-approximation steps and a seventh window that keeps the nearer of codes k and k + 1
set the 6-bit trim code. A count of 318 in a window keeps a bit. This is a half period of
201.26 ns, because the half period runs about 0.7 to 1.2 ns longer than the phi_dc pulse that
sets t where t is near 200 ns, so t lands near 200 ns. A count outside the plausible range (t from 25 to 500 ns), or a final
code that does not bracket the target, raises cal_error. The controller retries once and then
holds with the oscillator off. The first frame starts 518 us after rst_n rises.

.. list-table::
   :header-rows: 1

   * - Timing
     - Value
   * - Frame
     - 2 reset cycles and 256 conversion cycles, 258 us (3.876 kS/s)
   * - Calibration
     - 7 windows of 73 clk cycles, first frame 518 us after rst_n rises
   * - Trim code change
     - only in the reset cycles of a frame
   * - t against code
     - about 43 ns at code 0 and 5 ns a code at typical; the search keeps code 32 at typical,
       25 at slow and about 41 at fast

The integrators are held in reset whenever the controller is not converting: in reset, during
calibration and in the 2 reset cycles of each frame.

Results
-------

Every figure names its run and its view: the real-number model (with parameters from block runs
of the same corner), the schematic, or the extracted DAC core with the other blocks as
schematic. "CI run" is the timed ``bash .ci/run`` recorded in the README. The noise of a clocked
circuit is an estimate from ``.noise``, because ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1
   :widths: 26 14 12 12 12 24

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Run and view
   * - Code error for 0.6 V, calibrated code loaded
     - 0.2% of FS at typical, 0.5% at every corner
     - 0.0155%
     - 0.492% (-40 C)
     - 0.012% (-40 C)
     - hand runs of ``make convert`` (doc/conversion.rst), schematic: typical on the current
       blocks, slow and fast before the DAC core was drawn; not in CI
   * - Offset, untrimmed
     - reported untrimmed
     - not yet measured
     - not yet measured
     - not yet measured
     - no run yet: no conversion at 0 V has run
   * - Supply power during conversions
     - 150 uW at typical
     - 108.35 uW
     -
     -
     - the hand run of ``make convert`` at typical, schematic
   * - Model's code against the transistors' for 0.6 V
     - 0.1% of FS at typical
     - 0.0183% (24732 against 24729)
     -
     -
     - the same hand run, model against schematic
   * - Vref_eq at the searched code
     -
     - 1.1774 V
     - 1.1852 V (mean of 30 samples)
     - 1.1659 V (code 42, -40 C)
     - reference and drift decks, extracted DAC core, CI run
   * - Vref_eq drift, box method, code calibrated at one end and held
     - 75 ppm/C
     - no settled figure: common mode unsettled at 85 C
     - fails: no settled figure, common mode unsettled at 27 and 85 C (OTA1's tail headroom)
     - 59.5 ppm/C
     - drift deck, whole reference path, extracted DAC core, CI run
   * - Vref_eq drift of the drawn core with the first integrator, t at 200 ns
     - 75 ppm/C
     - no settled figure: common mode unsettled at 85 C
     - 66.9 ppm/C with t held at 200 ns; not met, as the whole path fails
     - 46.6 ppm/C
     - drawn-core configuration, extracted DAC core, CI run
   * - Vref_eq spread, sigma/mean, 30 mismatch samples
     - 0.005 (3 sigma 1.5%)
     -
     - 0.0042
     -
     - reference deck, extracted DAC core, CI run
   * - Calibrated t, distance from 200 ns
     - 5 ns
     - 0.49 ns (code 32)
     - 1.32 ns (code 25)
     - 0.77 ns (code 41)
     - model search on the t table, width of phi_dc simulated at the kept code (schematic), CI run
   * - t at codes 0 and 63
     - 200 ns inside the range
     - 42.45 and 349.80 ns
     - 51.16 and 418.60 ns
     - 35.18 and 285.60 ns
     - hand runs of the trim bench's override step, schematic
   * - SNDR, 0.6 V peak 500 Hz sine, 1024 conversions
     - 78 dB (82 dB stretch)
     - 77.86 dB
     - 78.65 dB
     - 77.21 dB
     - model with noise terms estimated from ``.noise``, CI run
   * - SQNR, the same without noise
     -
     - 82.62 dB
     - 82.48 dB
     - 82.55 dB
     - model, CI run
   * - OTA1 and OTA2 differential phase margin
     - 60 deg
     - 74.0, 73.8 deg
     - 82.1, 77.6 deg
     - 66.2, 71.2 deg
     - loop decks, schematic, CI run
   * - OTA1 and OTA2 common-mode phase margin
     - 45 deg
     - 84.4, 79.4 deg
     - 80.3, 88.2 deg
     - 83.7, 69.2 deg
     - loop decks, schematic, CI run
   * - Start-up to both output common modes within 10 mV
     - 20 us
     - 6.45 us
     - 6.45 us
     - 5.45 us
     - whole converter from the supply ramp, extracted DAC core, CI run
   * - Controller testbench failures, unknown outputs after reset
     - none
     - 0, 0
     -
     -
     - Icarus, CI run
   * - Controller flow: routing violations, worst setup and hold slack with a 5% derate
     - none, 0 ns
     - 0, 76.70 ns, 0.117 ns
     -
     -
     - stock OpenROAD flow, kit slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cells, CI run

The SNDR row is not met at typical and fast. OTA1's noise dominates (548 uV a cycle referred to
the input at typical, against 234 uV from the reference charges and 99 uV from C_IN), and
doc/attempts/sndr_noise.rst records three attempts on OTA1. The drift row fails at slow and has
no settled figure at typical, because OTA1 runs out of tail headroom as the virtual-ground common
mode rises with temperature (design review FC3). The drawn core's 66.9 ppm/C at slow holds t at
200 ns with the bench's own phases, so it does not meet the row there. The untrimmed offset is
not yet measured. signoff/pending lists every row not yet met, with its reason.

Plots
-----

The plots are made by ``make plots`` (tools/plots.py) from the run folders of the CI run, and
the layout by ``make layout-picture``.

.. image:: golref_vref_temperature.png

Vref_eq against temperature at the three process corners, with the code calibrated at -40 C and
held (whole reference path, extracted DAC core, drift bench). The common mode had not settled at
85 C at typical, nor at 27 and 85 C at slow, so those points are not settled figures.

.. image:: golref_t_code.png

t, the width of phi_dc, against trim code at the three corners (delay generator, phase generator
and bias on the schematic; dots are simulated, the lines add the bits).

.. image:: golref_spectrum.png

Output spectrum of the model for a 0.6 V peak 500 Hz sine at typical, 1024 conversions, with the
noise terms estimated from ``.noise``.

.. image:: golref_dac_core_layout.png

The DAC core as drawn by layout/golref_dac_core.py: the npn array, the switches and the
capacitor array under one routing channel, 491 um x 353 um.
