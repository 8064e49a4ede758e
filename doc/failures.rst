Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures come from schematic
simulations in ngspice with the kit's models.

OTA1
----

DC gain only 60 dB
  The kit's NMOS loads had a low gm/gds at the first stage's drain voltages. Longer and wider loads,
  a small cross-coupled pair that cancels about two thirds of the output conductance, and shorter
  averaging devices raised the loaded gain to 75.6 to 79.1 dB over the corners.

Phase margin 49 degrees
  The second stage ran in strong inversion and its pole came too close to the unity-gain frequency.
  A second stage in moderate inversion with a nulling resistor of about 13 kohm gives 66 to 82 degrees.

Over the power budget with the real bias
  golref_bias delivers about 1.13 uA instead of 1 uA, so OTA1 drew 64.7 uW and OTA2 21.7 uW. The
  tail and second-stage ratios were cut to 54.5 uW and 17.4 uW at typical.

Static common-mode error of 5 to 30 mV
  The switched-capacitor feedback settled on the load-gate voltage of a branch that did not match the
  output stage. A replica branch made of fingers of the output devices' width, with a diode 5 to 7%
  wider, leaves at most 8.4 mV.

Gate leakage at 85 C
  80 um long triode devices leaked enough gate current to move a gate node by 30 mV. They are now
  40 um long, which leaves about 7 mV.

OTA2
----

Dead start with both outputs near vss
  During reset both outputs could settle near vss with the second stage off. A bleed of 0.25 uA a
  side starts it.

Comparator
----------

Memory offset of about 4 mV
  The latch's precharge kicked the floating nodes of the passive sum. The sum now samples so that the
  hold in phase 2 erases the kick every cycle.

Benches
-------

Operating point fails at slow inside the non-overlap gap
  Floating capacitor nodes have too little leakage at -40 C for the operating point to converge when a
  run starts inside the 10 ns gap. Benches start in phi1 or phi2.

Loop deck found a wrong operating point
  The common-mode loop's sense node floated and its servo was unclamped. The servo in the deck is now
  clamped.
