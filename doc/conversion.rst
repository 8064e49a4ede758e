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
   * - model_code, model_delta_pct_fs
     - the real-number model's code for the same input with the same code loaded, and its
       distance from the transistors' code in percent of FS; the model takes its reference step
       and input gain from this run's reference deck and its gains, offset and noise terms from
       block runs made by the command at the same corner (golref/blocks.py), and converts without
       noise, as the transistor frame does

The command fails when quiet_dvdd_ua is above 1 uA or frame_drop_mv above 10 mV, because either
means that a load or a driver fights on dvdd, and when the model gives no code.

``--cycles N`` stops the frame after N conversion cycles. It prints the CPU rate and the ones
density but no code. ``--code K`` skips the search and loads code K.

Conversion at typical
---------------------

The current blocks were converted by one whole ``make convert`` at typical (schematic, hand run).
The frame ran at project commit 7e6844d: the search kept code 32 after six oscillator transients
(266 CPU s), and the frame ran 282 us in 9395 CPU s (33.3 s a simulated us). The command was run
again at commit 1b4060d, whose circuit files are the same, so that it prints the model's code: its
search (against the controller's target of 318 counts) kept code 32 again, it reused the
unchanged frame, read Vref_eq at code 32 from the reference deck, made the block runs and
converted on the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - code
     - 24729
   * - expected_code
     - 24731.5 (Vref_eq 1.17764 V)
   * - error_pct_fs
     - 0.0155 (limit 0.2 at typical)
   * - model_code
     - 24732
   * - model_delta_pct_fs
     - 0.0183 (limit 0.1 at typical)
   * - power_uw
     - 108.35
   * - quiet_dvdd_ua
     - 0.0054
   * - frame_drop_mv
     - 0.134

An earlier ``make convert`` at typical, before the DAC core was drawn (schematic, hand run), kept
code 32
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

Conversion at the corners
-------------------------

The same command was run at the six points of conversion_corners, each corner's process and
supply at -40 C and at 85 C, six at once, one core each (schematic, project commit 3ff10f9, hand
runs with the kit's corner sections in a header of their own). These runs predate the comparator's
move to the bench bias and the wider reset switch.

.. list-table::
   :header-rows: 1

   * - Point
     - Code kept
     - t (ns)
     - Vref_eq (V)
     - Code
     - Expected
     - Error (% of FS)
     - Power (uW)
     - Frame CPU (s)
   * - typical, -40 C
     - 32
     - 198.19
     - 1.171417
     - 24802
     - 24775.9
     - 0.159
     - 110.27
     - 10289
   * - typical, 85 C
     - 31
     - 197.88
     - 1.170258
     - 24784
     - 24784.2
     - 0.001
     - 107.32
     - 9631
   * - slow, -40 C
     - 25
     - 199.91
     - 1.180631
     - 24791
     - 24710.4
     - 0.492
     - 85.40
     - 10389
   * - slow, 85 C
     - 24
     - 198.63
     - none
     - 24662
     - none
     - no figure
     - 77.45
     - 9845
   * - fast, -40 C
     - 42
     - 199.71
     - 1.162941
     - 24839
     - 24837.1
     - 0.012
     - 139.14
     - 10498
   * - fast, 85 C
     - 41
     - 199.38
     - 1.157399
     - 24878
     - 24877.5
     - 0.003
     - 137.67
     - 9269

Five points meet the 0.5% limit, slow at -40 C only just. At slow and 85 C the reference deck
printed no Vref_eq, because the virtual-ground common mode never settled (design review FC3), so
the code has nothing to be compared with, and the command failed on that. The frame itself ran
and decoded to 24662, which would put the converter's own Vref_eq at 1.1875 V. Every frame took
9269 to 10 498 CPU s (32.9 to 37.2 s a simulated us) and drew at most 0.28 uA of quiet dvdd
current.

The largest error, at slow and -40 C, means that the frame converts as if Vref_eq were 1.1693 V
where the reference deck reads 1.1806 V. Why the two disagree by 1% there and by less than 0.2%
elsewhere is not known yet.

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
