Frame convergence against reltol 1e-5 at typical
================================================

The convergence check compares the integrator outputs u1 and u2 at the end of each conversion
cycle, and t of each cycle, between frame runs at reltol 1e-4 and 1e-5, each referred to the input
in percent of FS (1.18 V). Both runs are on the schematic at typical (1.2 V, 27 C), code 32, with
the blocks of project commit 4d2aa21, chgtol 1e-16, trapezoidal integration with xmu 0.4 and no
rshunt.

The check asks for 20 cycles. The reltol 1e-5 run advanced at about 270 CPU s a simulated us,
so 20 cycles (31 us) would not have finished in the time available. It was stopped and run again
for 8 cycles (19 us, 4475 CPU s). The reltol 1e-4 figures are the first 8 cycles of the 20-cycle
frame run (see the frame cycles record). The comparison was made as follows::

    SIGNOFF_DIR=build/convergence8 python3 -m golref.convergence --cycles 8 \
        --saved build/convert_typ/frame build/convergence8/reltol_1e-05

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference over 8 cycles
   * - u1
     - 0.208% of FS (0.49 mV of u1)
   * - u2
     - 1.642% of FS, growing by about 0.25 mV of u2 a cycle
   * - t
     - 0.0008% of FS (202.236 ns against 202.295 ns)
   * - u1 step a cycle
     - 0.0014% of FS

The check fails. The charge that each cycle moves agrees within 0.0014% of FS, and t within
0.06 ns, but u1 already differs by 0.49 mV at the end of the first conversion cycle, and u2
integrates that difference. The difference comes from before the frame. The two runs start from
different operating points (the output common mode of OTA1 is 24 mV and 77 mV at 0.5 us), and
the reset cycles do not clear u1. u1 is 5.66 mV at reltol 1e-4 and 5.17 mV at 1e-5 at 10.2 us,
just after clr falls, and swings by about 10 mV from cycle to cycle during reset. A u1 state left
at the start of a frame acts as an input charge in the first cycle, so it must be cleared in
reset before this check can pass.

Rebuilt blocks, 20 cycles
-------------------------

The check was run again on the rebuilt blocks for the whole 20 cycles: the frame deck at typical
and code 32 with the 5 ns step limit, released at 20 us, run by hand at reltol 1e-4 (1770 CPU s
for 46 us) and at reltol 1e-5 (3433 CPU s, on a loaded machine), then compared as follows::

    python3 -m golref.convergence --saved RELTOL_1E-4_FOLDER RELTOL_1E-5_FOLDER

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference over 20 cycles
   * - u1
     - 0.0166% of FS (39 uV of u1)
   * - u2
     - 0.0929% of FS (110 uV of u2 at cycle 19, growing)
   * - t
     - 0.0002% of FS (199.73 ns in both)
   * - u1 step a cycle
     - 0.0021% of FS

Both runs gave the same bits. The reset now leaves the same u1 in both runs (7 uV apart after
the first cycle, against 0.49 mV before), but the charge of each bit-high cycle differs by about
4.6 uV of u1, and u2 integrates that difference, so u2 is 110 uV apart after 20 cycles. The check
refers a u2 difference to the input as if it arose in one cycle, and by that measure it fails
(0.093% against 0.05%). The charge moved each cycle agrees within 0.002% of FS.
