Conversion bench trim search at typical
=======================================

The conversion bench finds its trim code with the controller RTL in Icarus against oscillator
transients of golref_delay and golref_phases, one transient at each code that the controller asks
for. This record is the first run at typical (1.2 V, 27 C, schematic, with the blocks of project
commit 4d2aa21: the delay generator and phase generator without the oscillator-mode window).

The run was started as follows::

    SIGNOFF_DIR=build/convert_typ python3 -m golref.conversion --cycles 20

That run stopped after the search, because the hand-run reference deck did not read the kit's
standard cells. Once that was fixed, the rest was run again with ``--code 32``.

Search
------

The controller asked for six codes and kept code 32. Each transient took about 118 s of CPU
(including the 12 s load of the kit's libraries), and the whole search took 711 CPU s.

.. list-table::
   :header-rows: 1

   * - Order
     - Code
     - t (ns)
   * - 1
     - 32
     - 202.276
   * - 2
     - 16
     - 126.076
   * - 3
     - 24
     - 164.063
   * - 4
     - 28
     - 182.727
   * - 5
     - 30
     - 191.965
   * - 6
     - 31
     - 196.296

The seventh window compares codes 31 and 32, which the table already held, so no seventh transient
was needed. t(31) is 3.70 ns and t(32) 2.28 ns from 200 ns, and the controller kept 32.

Reference
---------

benches/reference.sp at code 32 gave ``vref_v = 1.181577`` in 78 CPU s. That deck was the
committed one, which still measures its steps without a settling check (see the design review's
first finding), so this figure is not a sign-off value.
