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

The design aims at 2.5% over temperature and 1% over supply. Temperature holds; supply does not,
because the comparator's bias current follows avdd (doc/failures.rst).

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

Simulation cost
---------------

COSTTEXT
