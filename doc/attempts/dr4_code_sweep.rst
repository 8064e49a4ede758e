DR4 code sweep
==============

The delay generator times t with one of two matched one-shots. In oscillator mode the two run in
turn, each started when the phi_dc latch of golref_phases changes state and each ending it again,
so the loop closes through the same latch and drivers that end phi_dc in normal operation. Each half
period should therefore equal the one-shot pulse t, measured as the width of dc at the emitter-switch
gate net. This record checks that claim for every trim code and shows the shape of the trim curve,
its monotonicity and the step at the 31-to-32 carry.

How the sweep was run
---------------------

golref_delay and golref_phases were simulated on transistors (schematic, kit standard cells at
transistor level) with the switch gates of the DAC and the integrators as capacitive loads of 0.1 to
0.3 pF. The trim code and osc were driven from sources through 1 kOhm. Each code first gets one clk
cycle in one-shot mode, where t is the dc pulse width. The oscillator then runs at each code for
three periods after the code change, and the high and low times of dc are taken from the last whole
period. The deck is built by ``golref.trim.sweep_deck``, and you can run it as follows::

    python3 -m golref.trim sweep 0 31

The runs recorded here used a step limit of 1.7 ns, because the first run of codes 0 to 31 with the
2 ns limit stopped on a time step too small at 33 us. ngspice prints the crossing times with six
digits, so the high and low times beyond 10 us of simulation are resolved to 0.1 ns.

Typical corner, codes 0 to 31
-----------------------------

Run ``sweep_0_31`` (typical, 1.2 V, 27 C, schematic) took 2498 s of CPU time on one core. Every
code in the table is in ns.

.. list-table::
   :header-rows: 1

   * - Code
     - t
     - Step
     - High time
     - Low time
     - Half period minus t
   * - 0
     - 42.46
     - 
     - 42.4
     - 42.6
     - +0.04
   * - 1
     - 47.80
     - 5.34
     - 47.7
     - 47.9
     - 0.00
   * - 2
     - 52.93
     - 5.13
     - 52.9
     - 53.0
     - +0.02
   * - 3
     - 58.11
     - 5.18
     - 58.1
     - 58.2
     - +0.04
   * - 4
     - 63.07
     - 4.96
     - 63.0
     - 63.2
     - +0.03
   * - 5
     - 67.93
     - 4.86
     - 67.9
     - 68.0
     - +0.02
   * - 6
     - 73.19
     - 5.26
     - 73.1
     - 73.3
     - +0.01
   * - 7
     - 77.93
     - 4.74
     - 77.8
     - 78.0
     - -0.03
   * - 8
     - 84.22
     - 6.29
     - 84.1
     - 84.3
     - -0.02
   * - 9
     - 88.60
     - 4.38
     - 88.5
     - 88.7
     - 0.00
   * - 10
     - 93.60
     - 5.00
     - 93.5
     - 93.6
     - -0.05
   * - 11
     - 98.00
     - 4.40
     - 97.9
     - 98.0
     - -0.05
   * - 12
     - 103.30
     - 5.30
     - 103.2
     - 103.3
     - -0.05
   * - 13
     - 107.80
     - 4.50
     - 107.7
     - 107.7
     - -0.10
   * - 14
     - 112.60
     - 4.80
     - 112.5
     - 112.7
     - 0.00
   * - 15
     - 117.10
     - 4.50
     - 117.0
     - 117.1
     - -0.05
   * - 16
     - 126.30
     - 9.20
     - 126.0
     - 126.2
     - -0.20
   * - 17
     - 130.80
     - 4.50
     - 130.5
     - 130.6
     - -0.25
   * - 18
     - 135.70
     - 4.90
     - 135.5
     - 135.5
     - -0.20
   * - 19
     - 140.20
     - 4.50
     - 139.9
     - 140.0
     - -0.25
   * - 20
     - 145.10
     - 4.90
     - 144.7
     - 145.0
     - -0.25
   * - 21
     - 149.50
     - 4.40
     - 149.2
     - 149.4
     - -0.20
   * - 22
     - 154.40
     - 4.90
     - 154.0
     - 154.3
     - -0.25
   * - 23
     - 158.80
     - 4.40
     - 158.5
     - 158.6
     - -0.25
   * - 24
     - 164.40
     - 5.60
     - 164.0
     - 164.2
     - -0.30
   * - 25
     - 168.80
     - 4.40
     - 168.5
     - 168.6
     - -0.25
   * - 26
     - 173.80
     - 5.00
     - 173.4
     - 173.5
     - -0.35
   * - 27
     - 178.10
     - 4.30
     - 177.8
     - 177.9
     - -0.25
   * - 28
     - 183.10
     - 5.00
     - 182.7
     - 182.9
     - -0.30
   * - 29
     - 187.50
     - 4.40
     - 187.2
     - 187.3
     - -0.25
   * - 30
     - 192.40
     - 4.90
     - 192.0
     - 192.2
     - -0.30
   * - 31
     - 196.70
     - 4.30
     - 196.4
     - 196.5
     - -0.25

t rises monotonically from 42.46 ns at code 0 to 196.70 ns at code 31, 4.98 ns a code on average.
Single steps lie between 4.30 and 6.29 ns except the 15-to-16 carry, which is 9.20 ns, because the
parasitic capacitance of the 16-unit segment adds to its weight more than the lengths allow for.
Half the oscillator period is within 0.35 ns of t at every code, and it runs short of t by 0.2 to
0.35 ns from code 16 upwards.

The 31-to-32 carry
------------------

Run ``carry`` (typical, 1.7 ns step limit, 139 s of CPU time) repeated codes 31 and 32 in both
modes. A second run with the 2 ns limit (codes 31, 32 and 63, 212 s) gave t within 0.01 ns of it.

.. list-table::
   :header-rows: 1

   * - Code
     - t (ns)
     - High time (ns)
     - Low time (ns)
     - Half period minus t (ns)
   * - 31
     - 196.78
     - 196.3
     - 196.5
     - -0.38
   * - 32
     - 202.42
     - 202.4
     - 202.6
     - +0.09

The carry step is 5.64 ns, so the curve stays monotonic across the largest carry, and code 32 lies
2.4 ns above the 200 ns target at typical.

Corner ends
-----------

Run ``ends`` at the fast corner (1.32 V, 85 C, schematic, 202 s of CPU time) gave the codes 0 and 63
in both modes. The typical rows come from the runs above.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - t (ns)
     - High time (ns)
     - Low time (ns)
     - Half period minus t (ns)
   * - typical
     - 0
     - 42.46
     - 42.4
     - 42.6
     - +0.04
   * - typical
     - 63
     - 350.82
     - 350.6
     - 350.8
     - -0.10
   * - fast
     - 0
     - 33.65
     - 33.6
     - 33.7
     - -0.02
   * - fast
     - 63
     - 284.53
     - 282.6
     - 282.7
     - -1.87

At code 63 the oscillator half period at the fast corner is 1.87 ns shorter than the one-shot t,
which is about a third of the calibration budget of 4.1 ns. A search that lands near code 41 at this
corner should see a smaller share, but that has not been simulated.

What is missing
---------------

The following parts of the sweep were not completed, and the record must be extended before it can
stand as the DR4 evidence:

- codes 33 to 62 at the typical corner in both modes, so monotonicity above code 32 is not shown;
- the slow corner, where the operating point of the sweep deck did not converge (run ``ends`` at
  slow stopped with a failed transient operating point);
- every code at the slow and fast corners.
