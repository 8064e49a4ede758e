CPU time of a frame with the revised blocks
===========================================

A conversion point needs one 258 us frame of the whole converter on transistors at sign-off
tolerances (reltol 1e-4, chgtol 1e-16, trapezoidal integration with xmu=0.4). The plan's target is
30 CPU minutes a frame at slow, about 7 s of CPU a simulated us. This record gives the frames that
were run with the revised DAC core and the rebuilt timing blocks, each the first 20 conversion
cycles of golref.conversion's frame deck (controller outputs replayed from its RTL, bench loads on
their own supply), run by hand on this machine with one ngspice thread while seven other
single-thread simulations shared its eight cores. The figures are from the schematic.

Operating point
---------------

With the supplies at their full value from the start, the operating point of the whole converter
failed at slow (gmin and source stepping both failed) and had not finished after three CPU minutes
at typical. The frame deck now ramps avdd, dvdd, the input common mode and the load supply from 0 V
in 1 us, where the operating point is trivial, and releases the controller 20 us later.

Attempts
--------

1. The first cut (recorded in conversion_cpu.rst): 95 s a simulated us with rshunt, and about 40 s
   a us with scratch changes that cannot be signed off (folded npn arrays, tied emitters).
2. The revised DAC core (16 A, 80 B of Nx = 3, 8 C, each its own instance, whole-area capacitors,
   emitters tied to their plates outside phi_dc) with the first rebuilt delay generator: the run
   stopped with a time step too small at the one-shot's threshold crossing, at 9.19 us at slow
   (code 25) and at 15.19 us at typical (code 32). The message named an A device. A 2 ns step limit
   did not help (stopped at 8.2 us at slow).
3. The same DAC core with the mirrored one-shots (ramp toward vss, PMOS comparator pair) and the
   hand-sized phase generator of 95 MOS ran both 31 us decks to the end:

   .. list-table::
      :header-rows: 1

      * - Corner, code
        - CPU s
        - CPU s a us
        - Newton iterations a us
        - Accepted time points a us
        - Ones density, 20 bits
        - Supply power
      * - typical, 32
        - 1227
        - 39.6
        - 6030
        - 1271
        - 0.750
        - 110.6 uW
      * - slow, 25
        - 1272
        - 41.0
        - 6170
        - 1313
        - 0.750
        - 85.4 uW

   One Newton iteration costs about 6.5 ms, because the frame still holds about 350 MOS in its
   blocks, about 50 in the controller's kit output buffers and 104 npn13G2 instances. A whole frame
   at this rate is about 2.9 CPU hours.

4. The same frame deck at typical and code 32 with ngspice's KLU solver in place of Sparse 1.3
   (``.options klu``), run by hand for 7 us beside the unchanged deck: 38.5 CPU s a simulated us
   from 5.5 to 7 us against 39.5 for the unchanged deck from 10.5 to 12 us, within the machine's
   scatter. The solver is not where the time goes.

Where the time goes
-------------------

The unchanged deck was run by hand for 24 us at typical (code 32, released at 20 us) with
``rusage all`` (schematic, reltol 1e-4, one core of a loaded machine):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - CPU time
     - 903 s, 37.6 s a simulated us
   * - matrix load (device evaluation)
     - 755 s, 84%
   * - LU factor and solve
     - 102 s, 11%
   * - circuit equations
     - 2640
   * - Newton iterations
     - 143 417, 5976 a simulated us, 6.3 ms each
   * - accepted and rejected time points
     - 30 169 and 12 719, 1257 accepted a simulated us

The time points of one clocked cycle fall in four bursts: about 390 at clk rise, 190 at the
precharge end, 280 at the end of phi_dc and 350 at clk fall, and fewer than 50 in the rest of the
cycle. Nearly all the CPU time is device evaluation at about 4.75 Newton iterations for each
accepted point. Reaching the 7 s a us target needs both fewer points in each burst and about half
the devices, and none of the attempts above found either.

What stands
-----------

One whole frame has now run at typical in ``make convert``: 282 us in 10 324 CPU s, 36.6 s a
simulated us, with the 5 ns step limit and the machine busy with CI beside it. The frame misses
its 30-minute target by a factor of about six. It converges at sign-off
tolerances and converts correctly (0.750 against the 0.755 expected for 0.6 V on 1.18 V), so the
conversion bench stays out of the sign-off configuration with its rows pending under this measured
time, and ``make convert`` runs it by hand.
