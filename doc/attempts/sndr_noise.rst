SNDR and OTA1's noise
=====================

The sndr bench converts a 0.6 V peak 500 Hz sine 1024 times on the model, with noise terms
estimated from ``.noise`` of each block at the same corner (golref/blocks.py). The specification
asks for at least 78 dB. These runs were made before the bench went into CI, on the schematic,
with the block runs of golref/blocks.py at the three corners and the model of rtl/golref_model.sv
(seed 7, Vref_eq from earlier reference runs: 1.1774, 1.1853 and 1.1574 V).

Noise terms
-----------

Each term is the rms differential noise that one cycle leaves, referred to the input (the INT2
term is referred to u1). All are estimates from ``.noise``, integrated from 1 kHz to 1 THz.

.. list-table::
   :header-rows: 1

   * - Term
     - typical
     - slow
     - fast
     - kT/C cross-check at typical
   * - C_IN sampled through the input switch
     - 103.0 uV
     - 86.4 uV
     - 118.6 uV
     - 101.8 uV
   * - Reference charge, q / C_IN
     - 234.3 uV
     - 196.3 uV
     - 275.3 uV
     - 309.6 uV (kT over 7.4 pF, times 7.4 / 0.8)
   * - OTA1 in phi2, charge on C_INT1 over C_IN
     - 548.1 uV
     - 469.9 uV
     - 633.9 uV
     - 5.4 times kT/C_IN
   * - INT2's sampling capacitors, referred to u1
     - 142.5 uV
     - 115.9 uV
     - 167.2 uV
     - 128.7 uV

OTA1 dominates. Its noise reaches the input through C_vg / C_IN = 10.5, because C_REF1 sits on
the virtual ground. 60% of its power lies between 1 and 10 MHz, about the loop's unity-gain
frequency (3 MHz), and a further 16% between 10 and 100 MHz (28% in attempt 2 below), where the
density hardly changes with the first stage, so it most likely comes from the output stage
through C_INT1. Without noise the model gives 81.9 dB (SQNR) at typical, mostly the 15-bit code's rounding
and the loop's residual.

Attempts
--------

Each attempt changes golref_ota1.spice only. ota1_loop gives the phase margin and the loop's
unity-gain frequency at each corner (``signoff sim signoff/golref.toml ota1_loop``), the block
run gives OTA1's term, and the model gives the SNDR with the other terms unchanged.

.. list-table::
   :header-rows: 1

   * - Attempt
     - OTA1 term (typical, slow, fast)
     - Loop unity gain, phase margin (typical, slow, fast)
     - SNDR (typical, slow, fast)
   * - Design as built: Cc 2.5 pF, tail 15 uA
     - 548, 470, 634 uV
     - 3.02, 3.26, 2.95 MHz; 74.0, 82.1, 66.2 deg
     - 78.18, 79.10, 77.14 dB
   * - 1: Cc 5 pF
     - 465, 410, 527 uV
     - 1.66, 1.82, 1.63 MHz; 89.4, 98.2, 81.2 deg
     - 78.68, 79.81, 77.92 dB
   * - 2: Cc 5 pF, first stage doubled (tail 30 uA, pair, loads and cross-coupled pair twice as
       wide)
     - 449, 401, 513 uV
     - 3.29, 4.21, 2.99 MHz; 87.1, 98.9, 74.3 deg
     - 78.69, 79.83, 78.02 dB
   * - 3: as 2, with 1 pF more load on each output
     - 424, 374, 487 uV
     - 3.08, 3.79, 2.83 MHz; 81.3, 92.6, 69.2 deg
     - 79.07, 79.91, 78.14 dB

Attempt 1 halves the loop bandwidth, so phi2 would hold only about 5 time constants against the
7.6 that 0.05% settling needs. Attempts 2 and 3 keep the bandwidth and reach 78 dB at fast by 0.02
and 0.14 dB, with 18 uW more supply power, which is within the spread that the seed alone gives.
The output stage's noise, which neither attempt touches much, limits them. None of the three was
run through the reference, drift, start-up or frame benches, so none is in the design. OTA1 is
to be rebuilt for its tail headroom over the real virtual-ground common mode (design review FC3),
and that rebuild must take the noise budget with it: a larger Miller capacitor with the first
stage scaled to keep the bandwidth, and an output stage whose noise reaches the virtual ground
less. The sndr row stays on the pending list at the corners where CI measures it below 78 dB.

Sign-off figures
----------------

In the CI run of commit 13d9d66 the sndr bench, with the reference deck at code 32 on the
extracted DAC core and its own block runs, printed 77.86 dB at typical, 78.65 dB at slow and
77.21 dB at fast (SQNR 82.62, 82.48 and 82.55 dB), with the noise terms of the table above to
within 5% (C_IN's term on the extracted core is 98.9, 83.3 and 113.4 uV).
