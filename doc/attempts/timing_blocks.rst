Rebuilt timing blocks
=====================

The phase generator, the comparator and the delay generator were rebuilt from hand-sized
transistors to cut the time points and device count of a frame. This record gives what the rebuilt
blocks measure on the schematic, and the runs that made each figure.

Design
------

golref_phases switches in four bursts a cycle: clk rise, the precharge end 20 ns later, the end of
phi_dc and clk fall. Inside a burst the edges follow each other by about 1 ns, and each edge waits
for the one before it at its output, so the order holds at every corner. The precharge end is an
RC into an inverter, and phi2 discharges the capacitor, so nothing switches 20 ns after clk falls.
The phi_dc latch is reset by done_a, and in oscillator mode it is set by done_b, so both halves of
the oscillator period pass the same gates. dc follows the latch through an RC of about 1 ns on both
edges, which puts rp 1 ns ahead of dc at the end of phi_dc and pre_b 1 ns ahead of dc at its start.
In oscillator mode dc, rp and pre_b follow the clock (dc from the precharge end to clk fall) and
tick carries the one-shots.

golref_comparator is a StrongARM latch clocked by pre_b, so it decides 20 ns after phi1 starts and
holds its decision through phi2.

Each one-shot of golref_delay steps its ramp node from vss to 0.4 avdd through a 0.4 pF capacitor,
and the node then falls through its trim string toward vss. One comparator, shared by both
one-shots, trips at 0.15 avdd from an rppd divider, so t is set by ratios and by the rppd string.
The string stays below 0.4 avdd, where NMOS switches conduct at every corner. The comparator input
is reset to the ramp's starting level between one-shots, and done is gated by the one-shot's own
step, so done pulses once per one-shot.

.. list-table:: Devices
   :header-rows: 1

   * - Block
     - First cut
     - Rebuilt
   * - golref_phases
     - 52 kit standard cells (166 MOS)
     - 95 MOS, 2 rppd, 2 cap_cmim
   * - golref_comparator
     - 75 MOS
     - 41 MOS, 6 cap_cmim
   * - golref_delay
     - 78 MOS
     - 70 MOS, 20 rppd, 8 cap_cmim

Edge order
----------

The hand deck below at typical and code 32, with clk edges of 2 ns through 1 kohm, gave these
intervals between 50% crossings (schematic):

.. list-table::
   :header-rows: 1

   * - Interval
     - ns
   * - clk rise to p2 fall
     - 1.42
   * - p2 fall to p1a rise, rp rise and p1 rise
     - 0.88, 1.29 and 1.91
   * - clk rise to pre_b rise (precharge end)
     - 20.73
   * - pre_b rise to dc rise
     - 1.58
   * - rp fall to dc fall (end of phi_dc)
     - 1.47
   * - p1 fall to p2 rise
     - 1.01
   * - p2 rise to pre_b fall
     - 1.07
   * - oscillator mode, pre_b rise to dc rise
     - 1.29
   * - oscillator mode, dc fall to pre_b fall
     - 2.03

In oscillator mode dc closes at the precharge end and opens with clk fall through the path that
forces phi_dc to end with phi1, 503.4 ns after clk rise, so it opens about 2 ns before the avdd
switch closes rather than 10 ns before clk fall.

t at codes 0, 32 and 63
-----------------------

A hand deck held golref_delay and golref_phases with the switch-gate loads of the trim bench, ran
one conversion cycle at codes 0, 32 and 63 in turn, and measured t as the dc pulse width
(schematic, sign-off tolerances, 5 ns step limit).

.. list-table::
   :header-rows: 1

   * - Corner
     - t(0) (ns)
     - t(32) (ns)
     - t(63) (ns)
     - Precharge end after clk rise (ns)
   * - typical
     - 42.56
     - 199.78
     - 349.81
     - 20.7
   * - slow
     - 51.29
     - 239.79
     - 418.52
     - 28.5
   * - fast
     - 35.29
     - 163.43
     - 285.59
     - 16.5

At slow, phi_dc at code 63 ends 447 ns after clk rise, before phi1 ends at 500 ns.

t at a held code
----------------

The same deck at code 32, with the process held and either the temperature changed at 1.2 V or
the supply changed at 27 C:

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C (ns)
     - 27 C (ns)
     - 85 C (ns)
     - Span
     - 1.08 V (ns)
     - 1.32 V (ns)
     - Span
   * - typical
     - 197.60
     - 199.78
     - 202.07
     - 2.24%
     - 201.08
     - 198.80
     - 1.14%
   * - slow
     - 237.82
     - 240.46
     - 243.40
     - 2.32%
     - 242.26
     - 239.25
     - 1.25%
   * - fast
     - 161.12
     - 162.84
     - 164.30
     - 1.95%
     - 163.84
     - 162.00
     - 1.13%

The design aims at 2.5% over temperature and 1% over supply. Temperature holds; supply did not,
because the comparator's bias current followed avdd. The next section gives the fix.

Comparator on the bench bias
----------------------------

The shared comparator took its bias from an rppd to vss, so its current, and with it its delay,
followed avdd by about 15% either way (operating points at 1.08 and 1.32 V, typical). The comparator now mirrors the 1 uA that
golref_bias sinks for the delay generator (ib_delay, which had been left unconnected), with a tail
of 6.6 uA and a second stage of 3.3 uA as before. The same deck at code 32 (the sweep step of
golref.trim with the bench's 1 uA and golref_bias added, schematic, hand runs of project
commit b0f697f) gave:

.. list-table::
   :header-rows: 1

   * - Process
     - -40 C (ns)
     - 27 C (ns)
     - 85 C (ns)
     - Span
     - 1.08 V (ns)
     - 1.32 V (ns)
     - Span
   * - typical
     - 198.29
     - 200.53
     - 202.91
     - 2.30%
     - 201.34
     - 199.92
     - 0.71%
   * - slow
     - 238.13
     - 240.77
     - 243.78
     - 2.35%
     - 241.98
     - 240.01
     - 0.82%
   * - fast
     - 162.18
     - 163.98
     - 165.57
     - 2.07%
     - 164.61
     - 163.45
     - 0.71%

t over the supply range now holds within 1% at every corner, and over temperature within 2.5%.
The temperature spans grew by 0.03 to 0.12 points, because the comparator's current no longer
falls as the rppd rises. t(32) at typical moved from 199.78 ns to 200.53 ns.

One-shot match
--------------

In oscillator mode at code 32 (typical), tick is high while one-shot a times and low while one-shot
b times. Without mismatch one-shot a measures 200.52 ns and b 200.63 ns, so the half period is
200.58 ns against 199.78 ns for t in conversion mode (0.80 ns apart). With the kit's mismatch
models (MOS, rppd and cap_cmim, seeds 7919 k for k = 1 to 6):

.. list-table::
   :header-rows: 1

   * - Sample
     - One-shot a (ns)
     - One-shot b (ns)
     - a - b (ns)
   * - 1
     - 205.60
     - 204.94
     - +0.66
   * - 2
     - 199.39
     - 199.12
     - +0.27
   * - 3
     - 182.94
     - 182.81
     - +0.13
   * - 4
     - 208.20
     - 207.84
     - +0.36
   * - 5
     - 188.82
     - 188.87
     - -0.05
   * - 6
     - 213.76
     - 214.10
     - -0.34

Over six samples a - b is +0.17 ns on average with a standard deviation of 0.35 ns, so
3 sigma is about 1.0 ns against the 0.5 ns that the design aims at. The samples are too
few to split the spread by device group, and it is not fixed yet.

Code sweep
----------

The trim bench's sweep (``python3 -m golref.trim sweep 0 63 1 0 16 31 32 48 63``, typical,
schematic, 1220 s of CPU time) ran one conversion cycle at every code and the oscillator at six
codes. t rises monotonically from 42.57 ns at code 0 to 349.80 ns at code 63, 4.88 ns a code on
average, with single steps from 4.7 to 5.2 ns. The 31-to-32 carry is 4.7 ns. ngspice prints the
crossing times beyond 10 us with four digits, so later figures are resolved to 0.1 ns.

.. list-table::
   :header-rows: 1

   * - Code
     - t (ns)
     - High time (ns)
     - Low time (ns)
     - Half period minus t (ns)
   * - 0
     - 42.57
     - 45.0
     - 45.0
     - +2.43
   * - 16
     - 122.30
     - 123.6
     - 123.7
     - +1.35
   * - 31
     - 195.10
     - 195.8
     - 195.9
     - +0.75
   * - 32
     - 199.80
     - 200.6
     - 200.6
     - +0.80
   * - 48
     - 277.30
     - 277.9
     - 277.9
     - +0.60
   * - 63
     - 349.80
     - 350.4
     - 350.5
     - +0.65

Half the oscillator period runs 0.6 to 0.8 ns longer than t from code 31 up, and 2.4 ns longer at
code 0, where the comparator has the least time to recover between one-shots. The search therefore
lands t about 0.8 ns short of the target, which the calibration budget of 4.1 ns must carry.

At slow (``sweep 24 27 1 25 26`` at 1.08 V and -40 C) t is 193.38, 198.92, 204.73 and 210.32 ns
at codes 24 to 27, and half the period runs 1.23 ns longer than t at code 25 and 1.21 ns at code 26.
A search at slow should keep code 25, with t 1.1 ns short of 200 ns.

Simulation cost
---------------

The hand deck of golref_phases and golref_delay with their loads was run at typical with rusage
(schematic, sign-off tolerances, 5 ns step limit, one core of a loaded machine). In conversion mode
a cycle takes 1321 time points: 216 at clk rise, 200 at the precharge end, 259 at the end of phi_dc
and 299 at clk fall, and 104 more where the bench's bit source changed in phi1, which the converter
does not do. The run averaged 3864 Newton iterations and 8.4 s of CPU a simulated us over 3 us,
the first of them without a clock. In oscillator mode at code 32 the same deck took about 2300 time
points, 10 500 iterations and 21 s of CPU a simulated us, at about 290 points for each one-shot end.

The co-simulated search deck (golref_delay, golref_phases, golref_logic with the controller through
d_cosim, switch-gate loads) was run over its first simulated microseconds:

.. list-table::
   :header-rows: 1

   * - Corner
     - Simulated
     - Time points a us
     - Iterations a us
     - CPU s a us
     - Estimate for the 502 us search
   * - typical
     - 40 us
     - 3941
     - 16 918
     - 39.8
     - 5.5 CPU hours
   * - slow
     - 20 us
     - 3357
     - 14 285
     - 39.9
     - 5.6 CPU hours
   * - fast
     - 10 us
     - 2867
     - 11 911
     - 29.2
     - 4.1 CPU hours

The typical run used the version of golref_delay before its comparator reset was shared, which has
the same devices and edges but two fewer MOS. The search therefore does not fit the 30 CPU minutes
set for it, by a factor of 8 to 11. Each one-shot end and each burst of phase edges costs 200 to
300 time points, because every gate of a chain switches at its own instant inside the burst, the
co-simulation adds time points of its own, and an iteration costs 2.3 to 2.8 ms with about 210 MOS
and 22 rppd in the deck.

Trim bench at every corner
--------------------------

The trim bench's code-override step (golref.trim, codes 0 and 63 loaded through trim_load into
the controller co-simulated with golref_delay and golref_phases, 20 us) was run by hand at each
corner, with the corner sections of the kit in a header of its own (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - t(0) (ns)
     - t(63) (ns)
   * - typical
     - 42.45
     - 349.80
   * - slow
     - 51.16
     - 418.60
   * - fast
     - 35.18
     - 285.60

The target of 200 ns lies inside the range at every corner. A whole co-simulated search was then
started at fast (``make trim`` with the fast header). It reached 72 of its 502 us in 59 CPU
minutes, about 49 CPU s a simulated us on a machine with every core busy, which points to about
7 hours for the search, and it was stopped.

A whole co-simulated search at every corner was started again (the search step of golref.trim at
project commit 3ff10f9, one ngspice process a corner with the kit's corner sections in a header of
its own, schematic) on a machine with five of its eight cores busy. Over the first 12 to 18
simulated us the searches ran at 36.8 CPU s a us at typical, 33 at slow and 40 at fast, so each
would need 4.5 to 5.5 hours for its 502 us. They were stopped at 18 us, because at that rate none
could finish before CI needed the machine's cores. This is the third
measurement of the search's rate, and the 30-minute target stays missed by a factor of about 9.
The search's cost has the same cause as a frame's: about 290 time points at each one-shot end and
200 to 400 at each clock burst of the phase generator, which keeps clocking the DAC's switches in
oscillator mode (design review FC4), at 2.3 to 2.8 ms an iteration.
