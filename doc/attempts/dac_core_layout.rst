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
64-unit runs puts at about 50 ppm/C at fast and 65 ppm/C at slow. Two more units would take slow to
about 89 ppm/C. The drift bench was first run with one unit added across each C_REF1 in a scratch
copy of the deck, and its -40 C points agreed with the estimate within 0.05 mV (1.17440, 1.18435 and
1.16575 V at typical, slow and fast against 1.17404, 1.18391 and 1.16545 V). The array was then
redrawn with 65 units a side, as a fourteenth row holding one A and one B unit beside the centre
gap, and the full run of signoff/golref_dac_core.toml read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Vref_eq at -40, 27 and 85 C
     - Common mode's change over two measured cycles
     - Drift
   * - typical
     - 1.17461, 1.17735, 1.17655 V
     - 0.63, 0.22 and 22.7 mV
     - no figure, 18.6 ppm/C read with the unsettled 85 C point (design review FC3)
   * - slow
     - 1.18454, 1.18822, 1.19448 V
     - 0.12, 0.29 and 0.84 mV
     - 66.9 ppm/C
   * - fast
     - 1.16598, 1.16512, 1.15920 V
     - 0.02, 0.63 and 0.10 mV
     - 46.6 ppm/C

The design takes 65 units a side (6.5 pF). The drift at typical waits for OTA1 to work over the real
common mode at the hot end, and stays on the pending list with these figures.

What the extracted core costs
-----------------------------

Magic extracts 545 devices from the drawn core: 104 npn13G2, 164 capacitor units and 77 MOS fingers
that LVS matches, and 76 dummy npn13G2 (each Nx = 3 dummy comes back as three devices) and 124
dummy units. The project's netlist drops the 200 dummies, so every simulation of the core carries
the 77 fingers and 280 wiring capacitors on top of the schematic's devices. Each pair below ran side
by side on one machine at slow (1.08 V, -40 C, code 25), one ngspice thread each, with the other
cores busy, so the ratio within a pair is the figure to read.

.. list-table::
   :header-rows: 1

   * - Run
     - Extracted core
     - Schematic core
     - Ratio
   * - reference deck with its search, `signoff sim signoff/golref.toml reference --corner slow
       --samples 0`, first cut of the array
     - 11.7 minutes
     - 9.7 minutes
     - 1.20
   * - the same, final array
     - 12.5 minutes
     - 10.2 minutes
     - 1.22
   * - the same at typical, final array
     - 12.5 minutes
     - 10.3 minutes
     - 1.21
   * - reference step of the conversion command at code 25, first cut
     - 324 CPU s
     - 301 CPU s
     - 1.08
   * - the same, final array
     - 394 CPU s
     - 318 CPU s
     - 1.24
   * - 20 frame cycles (46 simulated us), `python -m golref.conversion --code 25 --cycles 20`,
       first cut
     - 2275 CPU s (49.5 s a us)
     - 2002 CPU s (43.5 s a us)
     - 1.14
   * - the same, final array; the last eight minutes of the extracted run shared the machine with
       a CI run
     - 2626 CPU s (57.1 s a us)
     - 2180 CPU s (47.4 s a us)
     - 1.20

Both frames decided a ones density of 0.750 over the 20 cycles (0.755 expected) and drew 88.1 uW
(extracted) and 86.9 uW (schematic) from avdd and dvdd. The extracted core costs about 15 to 20% more
CPU a frame. How that splits between the 48 extra MOS fingers and the wiring capacitors was not
measured.
