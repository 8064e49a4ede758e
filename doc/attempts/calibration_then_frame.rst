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
