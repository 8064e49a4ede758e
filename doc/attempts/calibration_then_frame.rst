Calibration then frame at typical
=================================

This run checks that oscillator-mode calibration neither loads avdd more than conversion does nor
leaves the first integrator's virtual ground away from its conversion value. The whole converter
runs on the schematic at typical (1.2 V, 27 C), with the controller's outputs as sources: code 0
and reset until 3 us, oscillator mode at code 32 for 8 cycles, 2 reset cycles and 4 conversion
cycles. The blocks are those of project commit 4d2aa21, so golref_phases has no oscillator-mode
window yet and dc follows the one-shots in oscillator mode.

The run was started as follows::

    SIGNOFF_DIR=build/calibration_typ python3 -m golref.calibration --code 32

It took 2381 CPU s for 17.5 us (136 CPU s a simulated us, slower in oscillator mode).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - mean avdd current in oscillator mode
     - 839.7 uA
   * - mean avdd current over the 4 conversion cycles
     - 74.7 uA
   * - virtual-ground common mode at the end of the last reset cycle
     - 0.6705 V
   * - its change in each conversion cycle
     - -5.548, 0.846, 1.212, -1.817 mV
   * - vg_cm_step_mv (limit 1 mV)
     - 5.548

The run fails on both counts, as the design review's fourth finding on the first cut predicts:
with dc toggling every t while pre_b holds the left plates at avdd, avdd is shorted through the
precharge switch and the npn devices. It must be run again once golref_phases drives the emitter
switches from the clock-derived window in oscillator mode.

Run on the rebuilt blocks
-------------------------

The same command was run again with golref_phases driving the emitter switches from the clock
window in oscillator mode (schematic, typical, code 32, project commit 216ec46, hand run). The
run now releases the controller at 20 us, runs oscillator mode from 20 to 28 us, two reset cycles
and four conversion cycles. It took 1645 CPU s for 34.5 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - mean avdd current in oscillator mode
     - 92.4 uA
   * - mean avdd current over the 4 conversion cycles
     - 89.8 uA
   * - virtual-ground common mode before oscillator mode, in it, and at the end of the reset cycles
     - 0.61 to 0.63 V, 0.676 to 0.693 V, and 0.6705 V
   * - its change in each conversion cycle
     - -4.202, +0.635, -0.742, -0.293 mV
   * - vg_cm_step_mv (limit 1 mV)
     - 4.202

Calibration no longer loads avdd: it draws 2.6 uA more than conversion, which is the delay
generator's second one-shot. The common mode stays within about 15 mV of its conversion value
through oscillator mode, as the clock window intends, but it sits about 10 mV high, and the two
reset cycles do not take all of it out, so the first conversion cycle still moves it by 4.2 mV.
From the second cycle on it moves less than 1 mV a cycle. The run therefore still fails its
1 mV check, and the fix (a clock window that leaves the common mode at its conversion value, or
reset cycles that settle it) is open.

Where the first-cycle step comes from
-------------------------------------

Two more runs of the same deck (schematic, typical, code 32, project commit 3ff10f9, hand runs
through golref.calibration's deck with the sequence changed) asked whether the step is left by
oscillator mode at all:

.. list-table::
   :header-rows: 1

   * - Run
     - Sequence
     - Common mode's change in the conversion cycles (mV)
   * - no oscillator mode
     - 22 reset cycles, then 6 conversion cycles
     - -4.28, -1.55, +0.96, -0.33, -0.07, +0.06
   * - six reset cycles
     - 8 oscillator-mode cycles, 6 reset cycles, then 6 conversion cycles
     - +1.56, +0.26, -0.60, -0.17, +0.01, +0.07

The step appears without oscillator mode too, and six reset cycles do not remove it. It is left by
the reset cycles. With clr high the common mode moves 5 to 15 mV inside each cycle and ends each
cycle 4 to 19 mV from where the last one ended. At the start of each phi2 the virtual grounds
step apart by about +10 mV or -88 mV while clr shorts them, depending on the cycle, and the end
value follows that step, so the pattern follows the comparator's decisions in the reset cycles.
The conversion cycles settle at 0.6657 V in both runs, and the
first of them starts from wherever the last reset cycle left the common mode. More reset cycles
or a closer oscillator-mode window therefore cannot meet the 1 mV check.

Wider reset switch
------------------

clr shorts the virtual grounds through a transmission gate of 1 um NMOS and 2 um PMOS, which takes
tens of ns to equalize the step of up to 170 mV that phi2 puts across OTA1's inputs. The same
sequence without oscillator mode (22 reset cycles, then 6 conversion cycles, schematic, typical,
hand runs) was run with the gate widened:

.. list-table::
   :header-rows: 1

   * - Reset switch (NMOS, PMOS)
     - Largest change between reset cycles (mV)
     - Change in each conversion cycle (mV)
   * - 1 um, 2 um
     - 19.1
     - -4.28, -1.55, +0.96, -0.33, -0.07, +0.06
   * - 4 um, 8 um
     - 1.05
     - -0.78, +1.25, -0.41, -0.17, -0.03, +0.04
   * - 8 um, 16 um
     - 0.50
     - +0.14, -0.54, +1.07, -0.38, -0.13, +0.01

The 8 um and 16 um gate is now in golref_int1. The common mode between reset cycles then moves by
less than the bit alternation of conversion, and the first two conversion cycles by 0.14 and
0.54 mV. The third conversion cycle still moves it by about 1.07 mV, as the first integrator's
output takes its first full steps, which is 0.07 mV over the check.


Calibration run with the wider reset switch
-------------------------------------------

``make calibration`` at typical and code 32 (schematic, project commit 5cf44c3, hand run, 1572 CPU
s for 34.5 us):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - mean avdd current in oscillator mode
     - 89.8 uA
   * - mean avdd current over the 4 conversion cycles
     - 88.3 uA
   * - virtual-ground common mode at the end of the last reset cycle
     - 0.66847 V
   * - its change in each conversion cycle
     - -1.955, +0.675, -0.704, -0.343 mV
   * - vg_cm_step_mv (limit 1 mV)
     - 1.955

The first step fell from 4.2 mV to 1.96 mV. Oscillator mode still leaves the common mode about
10 to 25 mV high, because the clock window discharges the reference capacitors for about 480 ns
against t, and the two reset cycles now take it to within 2 mV of the conversion value. More reset
cycles after calibration would take out most of the rest, but the run without oscillator mode
shows that the third conversion cycle moves the common mode by about 1.07 mV on its own, as the
first integrator takes its first full steps, so the check stays missed at about 1.1 mV at best.
