Conversion bench
================

The conversion bench converts a 0.6 V differential DC input once, on transistors, with the trim
code that the controller finds at the same corner. You run it with ``make convert``, or under
signoff as the command ``python3 -m golref.conversion``.

Trim code
---------

The controller RTL (rtl/golref_ctrl.sv) runs in Icarus against a table of oscillator half periods.
The testbench (benches/ctrl_search_tb.sv) toggles tick every half period of the code that the
controller has set, and stops as soon as the controller sets a code that the table does not hold.
The command then runs a short transistor transient of golref_delay and golref_phases in
oscillator mode at that code (golref/oscillator.py), adds t, which is half the measured period,
to the table and starts Icarus again. The search ends when the first frame starts after
cal_done. A search that ends with cal_error, or never starts a frame, fails.

The oscillator transient loads every phase output with the switch gates of the DAC core and the
integrators, runs osc high from 0.5 us, skips one period and averages the next two.

Reference and frame
-------------------

benches/reference.sp runs at the found code (its ``.param trim_code`` line is rewritten) and
gives ``vref_v``. Beside it, on a second core, the frame deck runs the whole converter with the
controller's outputs replayed from the RTL as sources through the controller's own kit buffers,
and the bitstream is decoded by second-order counting. Each run's CPU time is its own ngspice
process's. A reference run that stops on a time step too small runs once more with its measured
transients held to 2 ns steps. A hand run takes the simulator options of signoff/golref.toml,
as a sign-off run does. The supplies ramp from 0 V in 1 us and rst_n is released 20 us
later, once the virtual-ground common mode has settled, because the operating point of the whole
converter at full supply found no solution at slow.

The bit and frame outputs each drive a kit inverter on its input pin, supplied from its own
source (load_vdd), so the power figure counts only avdd and dvdd. The frame deck, like the
calibration deck, limits the time step to 5 ns, because without the limit the step grew to 50 ns
through the quiet end of phi2 and the first step at a later clk rise failed down to nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - trim_code, t_ns, codes_visited
     - the kept code, t at it from the oscillator transient, and how many codes the search ran
   * - vref_v
     - Vref_eq from the reference deck at the kept code
   * - code, expected_code, error_pct_fs
     - decoded code, 2^14 (1 + 0.6 V / Vref_eq), and their distance in percent of FS
   * - power_uw
     - mean avdd and dvdd power over the conversion cycles
   * - quiet_dvdd_ua
     - the largest mean dvdd current over the window from 250 ns to 450 ns after a clk fall, taken
       over every conversion cycle; no phase, clock or controller edge falls in that window
   * - frame_drop_mv
     - the largest drop of frame below dvdd from 50 ns after frame rises to the end of the run
   * - cpu_s_per_us
     - CPU seconds of the frame's ngspice run divided by the simulated time

The command fails when quiet_dvdd_ua is above 1 uA or frame_drop_mv above 10 mV, because either
means that a load or a driver fights on dvdd.

``--cycles N`` stops the frame after N conversion cycles. It prints the CPU rate and the ones
density but no code. ``--code K`` skips the search and loads code K.

Conversion at typical
---------------------

One whole ``make convert`` was run at typical (schematic, hand run). The search kept code 32
after six oscillator transients (t(32) 200.38 ns, 327 CPU s). The frame, generated at project
commit 13c8a23, ran 282 us in 10 324 CPU s (36.6 s a simulated us). The reference deck of that
first run failed on the tail measure described in doc/failures.rst, so the command was run again
at commit 49fdfb6. It found the same code, reused the unchanged frame, read Vref_eq = 1.17259 V
at code 32 in 207 CPU s, and exited cleanly with the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 24775
   * - expected_code
     - 24767.5
   * - error_pct_fs
     - 0.046 (limit 0.2 at typical)
   * - power_uw
     - 110.64
   * - quiet_dvdd_ua
     - 0.006
   * - frame_drop_mv
     - 0.13

Related runs
------------

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
   * - ``make convergence``
     - the first 20 frame cycles at reltol 1e-4 and 1e-5; u1 and u2 at the end of each cycle and t
       of each cycle must agree within 0.05% of FS, referred to the input (u1 through C_IN/C_INT1,
       u2 through C_S2/C_INT2 as well, t through its effect on VBE_C)
   * - ``make calibration``
     - eight oscillator-mode cycles, two reset cycles and four conversion cycles; prints the mean
       avdd current in both modes and the virtual-ground common mode's change a cycle, and fails
       above 1 mV a cycle
   * - ``make oscillator CODE=K``
     - t at code K from the oscillator transient alone
