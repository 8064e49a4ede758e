Crossed corners
===============

The locked corners put slow transistors with the low supply and the cold end, and fast
transistors with the high supply and the hot end. The specification's ranges also allow the
crossings below, so each block's shortest bench was run once at each of them, outside CI, on the
schematic. The corners are in tests/cases/crossed_corners.toml, which includes the project's
configuration and adds these six:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives (res, cap, hbt)
     - Supply
     - Temperature
   * - slow_hot
     - ss
     - wcs
     - 1.08 V
     - 85 C
   * - fast_cold
     - ff
     - bcs
     - 1.32 V
     - -40 C
   * - fast_hot_low
     - ff
     - bcs
     - 1.08 V
     - 85 C
   * - slow_cold_high
     - ss
     - wcs
     - 1.32 V
     - -40 C
   * - slow_passives_bcs
     - ss
     - bcs
     - 1.08 V
     - -40 C
   * - fast_passives_wcs
     - ff
     - wcs
     - 1.32 V
     - 85 C

``make crossed BENCH=NAME`` runs a deck bench at every crossing with ``signoff sim`` (no
mismatch), and ``make crossed-oscillator`` runs the short oscillator transient of the conversion
command at codes 0 and 63.

OTA loops
---------

``make crossed BENCH=ota1_loop`` and ``BENCH=ota2_loop`` (project commit 29d66be). The loops set
their own input common mode, as at the locked corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA1 pm (deg)
     - OTA1 cm pm (deg)
     - OTA1 gain (dB)
     - OTA2 pm (deg)
     - OTA2 cm pm (deg)
   * - slow_hot
     - 71.2
     - 78.7
     - 73.9
     - 73.1
     - 80.1
   * - fast_cold
     - 77.9
     - 87.6
     - 81.7
     - 75.5
     - 78.1
   * - fast_hot_low
     - 66.6
     - 81.0
     - 72.3
     - 70.4
     - 72.8
   * - slow_cold_high
     - 80.6
     - 75.2
     - 81.3
     - 79.8
     - 84.0
   * - slow_passives_bcs
     - 74.7
     - 74.8
     - 79.1
     - 70.5
     - 79.2
   * - fast_passives_wcs
     - 72.6
     - 88.4
     - 75.6
     - 77.5
     - 77.7

Every stability row (at least 60 deg differential, 45 deg common mode) holds at every crossing.

Delay generator
---------------

The oscillator transient at codes 0 and 63 (half its period, golref_delay with golref_phases and
the switch-gate loads):

.. list-table::
   :header-rows: 1

   * - Corner
     - t(0) (ns)
     - t(63) (ns)
   * - slow_hot
     - 55.14
     - 428.29
   * - fast_cold
     - 36.34
     - 281.22
   * - fast_hot_low
     - 38.83
     - 287.98
   * - slow_cold_high
     - 51.35
     - 416.41
   * - slow_passives_bcs
     - 38.46
     - 284.65
   * - fast_passives_wcs
     - 53.89
     - 420.90

200 ns lies inside the trim range at every crossing. At slow_cold_high the deck first found no
operating point (gmin and source stepping failed with full supply at time zero), so the deck now
ramps its supplies from 0 V (doc/failures.rst). The figures at slow_cold_high and
fast_passives_wcs come from the ramped deck (commit 4ae7237), the others from the deck before it
(commit 8473d1e), which gives the same t(32) of 200.380 ns at typical.
The rppd string sets the range, so it follows the resistor corner rather than the transistors.

Reference deck
--------------

``make crossed BENCH=reference`` (project commit 29d66be, before the delay generator's comparator
moved to the bench bias). The deck searches its own code, settles the common mode and measures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - t (ns)
     - Vref_eq (V)
     - Common mode (V)
     - Its change (mV)
     - OTA1 tail VDS (V)
   * - slow_hot
     - 24
     - 197.5
     - none printed
     - 0.651
     - 6.99
     - 0.043
   * - fast_cold
     - 42
     - 199.33
     - 1.1629
     - 0.678
     - 0.01
     - 0.250
   * - fast_hot_low
     - 40
     - 196.99
     - 1.1605
     - 0.921
     - 0.30
     - 0.00006
   * - slow_cold_high
     - 25
     - 196.22
     - 1.1801
     - 0.671
     - 0.03
     - 0.172
   * - slow_passives_bcs
     - 41
     - 198.72
     - 1.1648
     - 0.450
     - 0.01
     - 0.160
   * - fast_passives_wcs
     - 25
     - 199.04
     - 1.1829
     - 0.852
     - 0.01
     - 0.149

Two crossings fail, both at the low supply and the hot end, and both by the fault that the design
review names FC3. At fast_hot_low the common mode settles at 0.921 V, and OTA1's PMOS input pair
leaves its tail switch no voltage at all (VDS 0.06 mV), so the integrator runs without its tail
current source. Vref_eq still reads 1.1605 V, but OTA1 is outside its operating region. At slow_hot
the common mode never settles (7 mV a cycle, 19 mV between the two polarities) and the tail has
0.043 V, so the deck prints no Vref_eq. The same fault already stops the drift deck at its hot
points (``ota1_common_mode`` and the drift row on the pending list), and these crossings stay
listed there with it. The other four crossings meet the 1 mV settling check and the 0.1 V tail
headroom.

Start-up
--------

``make crossed BENCH=startup`` (project commit 306808f, with the comparator on the bench bias and
before the first integrator's reset switch was widened). The row asks both output common modes to
come within 10 mV by 20 us.

.. list-table::
   :header-rows: 1

   * - Corner
     - Settled (us)
     - OTA1 output common mode at the end (mV off)
     - OTA2 (mV off)
   * - slow_hot
     - 24.45, missed
     - 44.6
     - 6.3
   * - fast_cold
     - 5.45
     - 2.7
     - 4.5
   * - fast_hot_low
     - 7.45
     - 2.2
     - 3.8
   * - slow_cold_high
     - 16.45
     - 7.9
     - 5.5
   * - slow_passives_bcs
     - 8.45
     - 1.3
     - 5.1
   * - fast_passives_wcs
     - 5.45
     - 2.7
     - 5.6

At slow_hot OTA1's output common mode stays 44.6 mV off, because its input pair has too little
tail left to drive the output stage at that common mode (the reference deck's 0.043 V above).
This is the same FC3 fault, listed on the pending list as ``crossed_corners``.

What failed
-----------

Every OTA loop, the trim range and the start-up of five crossings hold. Both crossings of the hot
end with the 1.08 V supply fail: slow_hot on the reference deck's settling, OTA1's tail headroom
and start-up, and fast_hot_low on OTA1's tail headroom. Both are design review FC3 and wait for its
fix. The locked corners are unchanged.
