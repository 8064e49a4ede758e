C_REF1 sweep against drift
==========================

C_REF1 sets the weight of the PTAT charge against the CTAT charge of C_REF2 (9 units, 0.9 pF), so it
sets the first-order drift of Vref_eq. With the kit's npn13G2 card the drift crosses zero near a
ratio C_REF1/C_REF2 of 7, and one 0.1 pF unit of C_REF1 moves the drift by about 27 ppm/C at typical.
The null also moves between the HBT corners, so no single value cancels at all three corners. The
design uses 64 units (6.4 pF) a side, which gives the lowest worst case over the corners.

What was run
------------

The drift deck was run on the schematic of golref_dac_core, golref_input_switch and golref_int1 at
each corner (typical, slow and fast process, supply and HBT corner, as signoff defines them) with
C_REF1 at 60, 64 and 66 units. Every run used the box method over -40, -10, 27, 55 and 85 C. Note
that these runs did not yet use the real phase generator, delay generator or OTA1:

- the phases were PWL sources through 100 ohm with 2 ns edges, and t was held at exactly 200 ns,
  so the drift of t is left out;
- OTA1 was a behavioural stand-in with a gain of 10^4, kept in the scratch folder;
- two reset cycles were followed by four measurement cycles, with trapezoidal integration
  (xmu=0.4) and chgtol=1e-16.

The rows for 61 to 63 and 65 units are interpolated per temperature from the measured neighbours and
are marked as such. At slow with 60 units the 27 C run stopped with a time step too small, so that
entry is the box over the other four temperatures.

Results
-------

.. list-table:: Drift of Vref_eq in ppm/C (box method, schematic)
   :header-rows: 1

   * - C_REF1 units
     - typical
     - slow
     - fast
     - worst
   * - 60 (measured)
     - 114
     - 68 (four temperatures)
     - 125
     - 125
   * - 61 (interpolated)
     - 85
     - 41
     - 97
     - 97
   * - 62 (interpolated)
     - 58
     - 16
     - 69
     - 69
   * - 63 (interpolated)
     - 31
     - 16
     - 42
     - 42
   * - 64 (measured)
     - 12
     - 39
     - 17
     - 39
   * - 65 (interpolated)
     - 25
     - 65
     - 12
     - 65
   * - 66 (measured)
     - 49
     - 90
     - 38
     - 90

At 64 units Vref_eq at 27 C was 1.172 V at typical, 1.183 V at slow and 1.162 V at fast in these
runs. The slow corner needs about 62.5 units and the fast corner about 65, so the limit of
75 ppm/C is met at every corner with 64 units, but the stretch goal of 30 ppm/C is not met at slow.

Choice
------

C_REF1 is 64 units a side. The drift row on the real phase generator, delay generator and OTA1, and
on the extracted core, must confirm it, because the drift of t and the parasitics of the layout
both shift the null.

Revised DAC core
----------------

The sweep was not repeated on the revised DAC core (B as 80 devices of Nx = 3, whole-area
capacitors, emitters tied outside phi_dc) at the calibrated t. The drift deck now finds its own
code at each temperature end, but at slow its virtual-ground common mode did not settle (1.5 mV a
cycle at -40 C and about 28 mV a cycle at 27 C, see the revision record), so it gives no drift
figure to sweep against. C_REF1 stays at 64 units a side until settled drift runs exist at all
three corners. Once they do, ``python3 -m golref.drift LOG 64`` gives the drift for 58 to 70
units from one run a corner, by rescaling each temperature's Vref_eq with its own sampled dVBE and
VBE_C, and single runs at the chosen value must confirm it.

On the extracted DAC core the null moved, and the drawn core takes 65 units a side. The runs that
set it are in doc/attempts/dac_core_layout.rst.
