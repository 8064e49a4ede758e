Real-number model
=================

rtl/golref_model.sv models golref cycle by cycle in SystemVerilog reals. It runs in Icarus with
the controller RTL itself (rtl/golref_ctrl.sv), so the calibration, the frame sequence and the
trim register are the product's own. Every parameter of the model comes from short transistor
runs at the corner being modelled, made by the same command that runs the model. No parameter is
shared between benches or kept from an earlier run.

Loop
----

The converter is a second-order cascade of integrators with feed-forward. At each clk rise the
comparator decides on the sum that it sampled, and in the following phi2 both integrators take one
step:

.. math::

   b_k = \left[ \tfrac{1}{2}(u_{1,k} + u_{2,k}) > V_{os} \right]

   u_{1,k+1} = p_1 u_{1,k} + g_{in} (v_{in} + n_{in}) - (2 b_k - 1)\, s_{dac}

   u_{2,k+1} = p_2 u_{2,k} + g_2 (u_{1,k} + n_{u1})

Both integrators are cleared in the reset cycles of each frame (clr high), and the 256 bits of a
frame are decoded by second-order counting (golref/decode.py).

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Source
   * - :math:`g_{in}`, :math:`s_{dac}`
     - u1's step for 1 V of input, and the step of the CB reference's charges, so that
       Vref_eq = s_dac / g_in
     - the reference deck (benches/reference.sp) at the corner's code, which prints
       ``input_step`` for ``vin_known`` and ``dac_step``
   * - :math:`p_1`
     - leak of INT1, 1 / (1 + (C_vg / C_INT1) / (A1 + 1)), C_vg / C_INT1 = 8.4 pF / 4.0 pF
     - OTA1's loaded DC gain A1 from its block run
   * - :math:`p_2`, :math:`g_2`
     - leak and gain of INT2, p2 = 1 / (1 + a2 / (A2 + 1)), g2 = a2 p2 / (1 + 1 / A2), a2 = 0.5
     - OTA2's loaded DC gain A2 from its block run
   * - :math:`V_{os}`
     - comparator offset at the sum
     - comparator block run (bisection in a clocked transient)
   * - :math:`n_{in}`
     - input-referred noise a cycle, the root sum of squares of C_IN's sampled noise, the
       reference's sampled noise and OTA1's noise, each an estimate from ``.noise``
     - block runs (golref/blocks.py)
   * - :math:`n_{u1}`
     - noise sampled on INT2's capacitors, referred to u1, an estimate from ``.noise``
     - block runs

Noise is drawn from a seeded normal generator, so a run repeats exactly. ngspice has no periodic
noise analysis, so every noise term is an estimate from ``.noise`` of the block in the phase
where its capacitor is sampled.

Delay generator
---------------

In oscillator mode tick toggles every half period of the code in use. The model's delay generator
holds the half period of all 64 codes, and the trim_model bench keeps the width of phi_dc (t) of
every code beside it. Both tables come from one
transistor run of golref_delay, golref_phases and golref_bias (golref/trim.py's sweep) at code 0,
at each code of one bit and at code 63. Each bit switches its own rppd segment, so every other
code's value is code 0's plus the step of each bit that it sets. The bits do not add exactly,
because the comparator that ends a one-shot is faster on a steep ramp, and the sum overshoots
code 63 by a few ns (``superposition_t_error_ns``). The width of phi_dc at the code that the
model's search keeps is therefore simulated again in its own conversion-mode cycle.

The controller counts half periods, not t. The half period runs 0.4 to 3.2 ns longer than t over
the codes and corners, the longer the faster the ramp, and about 0.7 to 1.2 ns longer where t is
near 200 ns. The target count is therefore 318 in a 64-cycle window, a half period of 201.26 ns,
which puts t near 200 ns at the codes that the search keeps.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Bench
     - Command
     - Prints
   * - trim_model
     - ``python3 -m golref.trim_model``
     - ``t_error_ns`` from the width of phi_dc simulated at the kept code, the table's half
       period and t there, and the superposition residuals at code 63
   * - sndr
     - ``python3 -m golref.sndr``
     - ``sndr_db`` for 1024 successive conversions of a 0.6 V peak 500 Hz sine with noise,
       ``sqnr_db`` for the same run without noise, and every noise term
   * - conversion
     - ``python3 -m golref.conversion`` (``make convert``)
     - ``model_delta_pct_fs``, the model's code against the transistors' for the same input and
       code, with the model's parameters from the same run's reference deck and block runs
   * - logic_bench
     - ``python3 -m golref.logic bench``
     - ``failures``, the failed checks of the controller's testbench around the model

The SNDR is taken from a four-term Blackman-Harris window over the 1024 codes, with five bins
either side of the signal and the first four bins left out. The sample rate is one code every
258 us (3.876 kS/s).
