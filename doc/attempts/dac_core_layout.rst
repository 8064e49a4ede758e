DAC core layout and its extracted drift
=======================================

The DAC core is drawn by layout/golref_dac_core.py and extracted by Magic (capacitance only). The
analog configuration's drift bench (benches/drift_core.sp) simulates the extracted core with the
first integrator, driven by the bench's own phases with t at 200 ns. This record gives the layout
iterations that the bench and the extraction forced, and the C_REF1 sweep on the extracted core.
Every figure below is from the extracted layout unless it says schematic, and every drift run is a
`signoff sim signoff/golref_dac_core.toml drift` or a full `signoff run` of that configuration.

First cut
---------

The first capacitor array routed each row into a channel of nine 0.26 um Metal3 lanes at 0.5 um
pitch, which ran the width of the array next to lanes of other nets. Extracted, the sampled left
plates coupled strongly to other nets:

.. list-table::
   :header-rows: 1

   * - Net pair
     - Whole core, first cut
     - Whole core, revised array
   * - leftc to righta (CC's own plates, 9 units)
     - 95.8 fF
     - 7.8 fF in the array alone
   * - leftc to rinp
     - 28.8 fF
     - 0.0 fF in the array alone
   * - lefta to leftb
     - 54.1 fF (46.9 fF with vss tracks between them in the channel)
     - 0.1 fF in the array alone
   * - lefta to righta (64 units)
     - 353 fF
     - 55.6 fF
   * - righta to rightb
     - 61.2 fF
     - 0.1 fF in the array alone

The 56 fF of routing between leftc and righta adds about 6% to C_REF2, and so to the CTAT share of
Vref_eq. Vref_eq then fell with temperature at every corner, and the bench read 123.7 ppm/C at fast
(first cut) and 142.1 ppm/C at fast once the channel carried vss tracks, against 75 ppm/C. The
reference deck read Vref_eq 3.8% above the schematic at slow (1.2245 V against 1.1794 V, conversion
command's reference step at code 25).

Revised capacitor array
-----------------------

The revised array places the units at an 18 um pitch, so neighbouring plates lie beyond the 8 um side
halo of the extraction, and joins the units of each half row by TopMetal1 and Metal5 straps. Every
half row reaches a centre trunk, where each net runs on its own lane between grounded stripes under
a grounded Metal4 roof. With 64 units a side the drift bench read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vref_eq at -40, 27 and 85 C
     - Drift
   * - typical
     - 1.16762, 1.16824, 1.16549 V
     - no figure: the common mode moved 29.6 mV over two cycles at 85 C (design review FC3)
   * - slow
     - 1.17757, 1.17975, 1.18349 V
     - 40.1 ppm/C
   * - fast
     - 1.15898, 1.15590, 1.14803 V
     - 75.9 ppm/C, against 75

At typical the reference deck (whole reference path, code 32) read 1.1683 V on the extracted core
against 1.1687 V on the schematic.

C_REF1 on the extracted core
----------------------------

Vref_eq rises with temperature at slow and falls at fast, so the two corners pull C_REF1 in opposite
directions. One more unit a side adds 0.125 dVBE to Vref_eq, which a linear estimate from the
64-unit runs puts at about 50 ppm/C at fast and 65 ppm/C at slow. The drift bench was run with one
unit added across each C_REF1 in the deck (65 units a side, scratch deck in build/sweep):

.. list-table::
   :header-rows: 1

   * - Corner
     - Vref_eq at -40, 27 and 85 C, 65 units
     - Linear estimate at -40 C
   * - typical
     - 1.17440, 1.17707 V, 85 C unsettled
     - 1.17404 V
   * - slow
     - 1.18435, 1.18816 V, ...
     - 1.18391 V
   * - fast
     - 1.16575, 1.16472 V, ...
     - 1.16545 V

The design takes 65 units a side (6.5 pF), drawn in the array.
