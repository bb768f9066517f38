Crossings
=========

Before the corners were counted as closed, each block's shortest bench was
run once, outside CI, at the crossings that the specification's ranges allow:

- slow and cold, ss, 1.08 V, -40 C (the ss corner itself);
- fast and hot at low supply, ff and fs, 1.08 V, 85 C;
- fast and cold at high supply, ff, 1.32 V, -40 C.

The design has no kit resistor or capacitor, so there is no crossing of
passives against transistors. ``make crossings`` runs the benches below
(``ion_ioff``, ``decoder`` and ``edge_race`` with no mismatch, ``bitcell``
and ``read_path`` with 5 mismatch samples, and the array's own
``array_rbl``), each crossing in its own folder under ``build/crossings/``.
Every bench that holds the array simulates the extracted array.

Run
---

One run of ``make crossings`` on 2026-12-24, at the circuits of commit
d7546ee. The gate line of the precharge was re-estimated from 5.8 to 8.2 fF
while the run was starting, so some of its runs used each value. ``edge_race``
at ss stopped in ngspice with a timestep too small (see the design notes) and
gave no figure in this run. With the repaired deck it reads 144 of 144 bits
at ss in the sign-off run, which covers the same point, because the ss corner
is the slow and cold crossing.

The controller changed after this run (its routed netlist with hand-placed
clock drivers, gated data-latch clocks and reset gates on A and D). Only
``edge_race`` holds the controller, so it alone was run again at the three
fast crossings on 2026-12-25, at the circuits of commit 7fdb537, with the
same command lines as ``make crossings``. Its ss figures are from the CI run
of commit 1bcaefb, which has the same controller. The other benches hold no
controller and were not run again.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Figure
     - ss 1.08 V -40 C
     - ff 1.08 V 85 C
     - fs 1.08 V 85 C
     - ff 1.32 V -40 C
   * - Read SNM, mean minus 3 sigma (mV)
     - 462
     - 381
     - 381 (worst of ff and fs)
     - 488
   * - Write margin, mean minus 3 sigma (mV)
     - 276
     - 355
     - 355 (worst of ff and fs)
     - 435
   * - Read current ratio
     - 327659 (at 85 C)
     - 7288
     - 15312
     - 2732780
   * - ``ren`` to RWL, decoder bench (ns)
     - 0.325
     - 0.207
     - 0.264
     - 0.138
   * - Stray wordline, decoder bench (mV)
     - 36.8
     - 51.6
     - 39.9
     - 56.6
   * - Read access under mismatch, ``ren`` to Q, worst of 5 (ns)
     - 0.843 (-40 C)
     - 0.635 (worst of ff and fs)
     - 0.635 (worst of ff and fs)
     - 0.323
   * - Read bitline fall, ``array_rbl`` (ns)
     - 0.217
     - 0.137
     - not run (the array's configuration has no fs corner)
     - 0.087
   * - ``edge_race``: bits right, data lead (ns), stray wordline (mV), passing cells
     - 144, 0.345, 36.1, 0 (CI run of 1bcaefb)
     - 144, 0.360, 52.8, 0
     - 144, 0.327, 39.4, 0
     - 144, 0.433, 61.0, 0

Every row that these benches carry was met at every crossing. No block
stopped working, so no new row was added. The one failure was the
simulator's, at ss in ``edge_race`` in the first run, and is repaired in the
deck.
