Conversion frame, first 20 cycles at typical
============================================

The conversion bench's frame deck was stopped after 20 conversion cycles to measure its CPU rate
and its supply checks. The run is on the schematic at typical (1.2 V, 27 C), at code 32 (the code
that the bench's own search kept, see the conversion search record), with the blocks of project
commit 4d2aa21: the DAC core with 336 separate npn13G2 instances, the kit-cell phase generator
and the controller replayed as sources through its output buffers. The deck holds 509 MOS (216 of
them inside kit cells), 336 npn13G2, 38 resistors and 383 capacitors, and runs at reltol 1e-4,
chgtol 1e-16, trapezoidal integration with xmu 0.4 and no rshunt.

The run was started as follows::

    SIGNOFF_DIR=build/convert_typ python3 -m golref.conversion --code 32 --cycles 20

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - simulated time (release at 5 us, frame from 10 us)
     - 31.0 us
   * - CPU time of the frame's ngspice run, one core
     - 3267 s
   * - CPU seconds a simulated us
     - 105.4
   * - power_uw, mean over the 20 conversion cycles
     - 98.124
   * - quiet_dvdd_ua, worst cycle
     - 0.0108
   * - frame_drop_mv
     - 0.200
   * - ones density over 20 bits (0.754 expected for 0.6 V on 1.1816 V)
     - 0.750
   * - t in every cycle, from the dc pulse width
     - 202.224 to 202.244 ns

The operating point converged without rshunt, and no time step failed. A whole frame at this
rate would take about 7.8 CPU hours (267 us), so the conversion bench is not yet in the sign-off
configuration.
