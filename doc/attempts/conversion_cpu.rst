CPU time of one conversion on transistors
=========================================

The conversion rows need one 256-cycle frame of the whole converter on transistors, after a
co-simulated trim search, at seven points. The plan budgets 15 CPU minutes a point. This record
gives what was measured on this machine (one core, ngspice 45, the kit's PSP103 and VBIC models)
and why the conversion and trim benches are not yet in the sign-off configuration.

Device cost
-----------

A deck of 300 copies of one device, 2 us of transient with 1 ns steps, gave the cost of one device
evaluation:

.. list-table::
   :header-rows: 1

   * - Device
     - CPU per evaluation
   * - sg13_lv_nmos (PSP103, OSDI)
     - 14 us
   * - npn13G2 (VBIC, selft=0)
     - 10.7 us
   * - rppd (r3_cmc, OSDI)
     - 3.2 us
   * - cap_cmim
     - below 1 us

The converter holds about 600 MOS devices (half of them in the kit standard cells of the phase
generator and the controller buffers) and 336 npn13G2 instances, so one Newton iteration costs
8 to 12 ms.

Attempts
--------

1. Whole converter with the controller co-simulated through d_cosim, typical, 3 us, gear
   integration with a 2 ns step limit: 155 s, and a time step too small at 2.01 us on an A device
   of the DAC. About 75 s of CPU a simulated us.
2. The same with trapezoidal integration (xmu=0.4) and a 50 ns step limit: 6 us in 575 s, 96 s a
   us. With the npn arrays folded into one instance each with m (scratch only) it took 494 s.
3. Any XSPICE instance quadruples the step count. One adc_bridge on a separate source, connected to
   nothing in the converter, raised a 2 us run from 1064 to 5591 time points and from 38 s to 125 s
   (scratch decks with the npn arrays folded). The same bridge in a 1 k/10 p RC deck raised its time
   points from 245 to 402, and the steps after each event restart at 30 ps. The conversion frame
   therefore replays the controller's outputs from an Icarus run of the same RTL (golref/replay.py),
   through the controller's own kit output buffers, because with trim_load the controller's outputs
   during a frame depend only on clk and rst_n.
4. The DAC's emitter nodes float outside phi_dc. With the 336 separate npn13G2 instances the
   whole converter without XSPICE reached 1.02 us after 22 CPU minutes. Tying each emitter node to
   avdd outside phi_dc (a PMOS driven by dc, scratch) brought it to about 40 s a us, but the run then
   stopped at the start of phi2 with a time step too small on an A device. Tying each emitter node to
   its left plate instead stopped at 10 ns. The fix of the DAC core is still open.
5. A scratch frame with the npn arrays folded (m=16, 240 and 8, no mismatch possible), the emitter
   ties to avdd and the controller replayed ran at about 17 s a us and stopped with a time step too
   small at 35 us on the folded A device. The 25 frame bits up to that point had a density of ones of
   0.76 against 0.755 expected for 0.6 V on 1.177 V, so the loop's signs and timing hold. Its supply
   power was 334 uW (143 uW avdd, 191 uW dvdd); the dvdd share is a static 138 uA that appears once
   the frame starts and is not explained yet.
6. The co-simulated trim search runs at 45 to 60 s of CPU a simulated us with the 2 ns step limit
   that t needs (without it t comes out 7.5 ns short). A search of 502 us is therefore 6 to 8 CPU
   hours a corner.

What stands
-----------

A frame with the committed DAC core costs at least 3 CPU hours and the search 6 to 8, against 15
minutes a point. The conversion and trim benches stay out of the sign-off configuration, and their
rows stay on the pending list, until the DAC core simulates robustly and fast and the search fits.
You can still run them by hand with ``make convert`` and ``make trim``.
