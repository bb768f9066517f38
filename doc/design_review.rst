Design review
=============

The plan was reviewed before any design work by reading alone, and each finding
below was fixed in the plan before the blocks were drawn up. A second reading
of the plan and the specification added the cases marked S. Every row names
the run that covers it. A run that is not built yet says so, and its item
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read of 0 beside 15 ones at ff or fs, 85 C, floats after the
       precharge turns off. With a slow or stopped clock the bitline droops to
       the trip point and the transparent latch passes a 1.
     - Serious
     - Conditional keeper on each read bitline, a long-channel PMOS gated by
       the skewed inverter's output, between 3 times the port leakage at ff
       85 C and 15% of the read current at ss -40 C.
     - ``keeper_hold`` at ff and fs, 85 C, 1.08 and 1.32 V (row
       keeper_hold); ``access`` at ss, both temperatures, with the keeper.
   * - R2
     - After a write of word 15, a cycle at A = 0 launched just after the edge
       lets the address win the race against the falling ``wen`` and pulse
       row 0's write wordline while the write bitlines still carry word 15.
     - Serious
     - The controller's A, EN and WE latches open only while CLK, REN_FAR and
       WEN_FAR are all low. REN_FAR and WEN_FAR come from a replica row driver
       at the far end of the decoder. Reset clears only the enable latches.
     - ``edge_race`` at every corner (rows stray_wordline and
       edge_race_data), ``macro_rw``'s write i, read i+2 sequence.
   * - R3
     - A floating read bitline reading 0 beside a read bitline reading 1 is
       pulled down by 3 to 5 fF of coupling at sf -40 C.
     - Serious
     - Columns are mirrored so that each read bitline lies between its own two
       write bitlines, which are still during a read, and no read bitline
       meets another. The whole array is drawn and extracted with its
       neighbours, and its extraction holds no capacitor between two read
       bitlines.
     - ``access`` on the extracted array prints the lowest read bitline of a
       column reading 0 against the sense's DC trip point (row read0_margin
       at sf).
   * - R4
     - The standby figure was taken from ngspice's operating point, which can
       leave cells near the metastable point.
     - Serious
     - Reset, write all ones and then all zeros, read one word, stop the clock
       low with EN low, wait 100 ns and integrate over 100 ns. No figure when
       a storage node or Q is more than 5% of VDD from a rail.
     - ``standby`` at ff, 1.2 V, 27 C, with its guard, both patterns.
   * - R5
     - The sign-off run did not fit its CPU budget.
     - Serious
     - One bitcell bench gives SNM and write margin from shared runs, whole
       macro decks give tmax and save only what they measure, faults aim at
       short benches.
     - CPU time of each bench at tt, recorded in the README.
   * - R6
     - The standby split under-counted the controller.
     - Minor
     - Core 0.3, read port 0.2, periphery 0.25 and controller 0.5 nA a bit.
     - ``standby``, and ``standby_controller`` (the controller alone at ff,
       1.2 V, 27 C, held to its 0.5 nA a bit by the project's row
       standby_controller).
   * - R7
     - The first two access stages cannot be met with kit gates in the first
       budget.
     - Minor
     - 450 ps for CLK to ``ren`` and 400 ps for ``ren`` to the read wordline.
     - ``access`` prints clk_to_ren_ns, ren_to_rwl_ns, rwl_to_trip_ns and
       trip_to_q_ns for the slowest bit. The first macro took 0.523 ns from
       ``ren`` to the read wordline at ss, -40 C, over its budget, which V2
       repaired.
   * - R8
     - The power split under-counted clock and controller.
     - Minor
     - Re-split budget of 2.5 pJ a cycle. The write data are now held in
       latches that see every clock edge (V1), in place of flip-flops behind
       a clock gate.
     - ``power`` at tt.
   * - R9
     - Q is not valid between a read's rising edge and its access time,
       because the output latch opens on a precharged bitline.
     - Minor
     - None in the circuit. The datasheet states Q's valid window.
     - ``access`` measures the last crossing of Q before the strobe;
       ``readback`` checks Q at the end of the high phase and before the next
       edge.
   * - S1
     - Inputs launched 300 ps after the edge at every corner hide a hold
       failure on D, which is captured behind a clock gate.
     - Serious
     - Setup and hold of A, EN, WE and D are stated in the datasheet, and
       ``edge_race`` launches all inputs at the hold limit as well as at
       300 ps and at the setup limit.
     - ``edge_race`` at every corner (row edge_race_data), and the flow's
       minimum input delay of 0.1 ns (row controller_slack).
   * - S2
     - The power bench can run without toggling a write bitline or flipping a
       cell, if the array already holds the pattern that is written.
     - Serious
     - The power sequence preloads the inverse and then writes and reads back
       each word in address order, so every measured write flips its 16 cells
       and toggles all 32 write bitlines.
     - ``power`` at tt, which also checks the data read back.

Review of the first whole macro
-------------------------------

The first whole macro on the schematic was read again as at a design review,
with extra probes and mismatch runs. Rows V1 to V6 are its findings, each
shown by a run at commit c7eb49a. The repair of V1 changed the controller's
write path, so the changed plan was reviewed before it was built, from the
specification and the changed plan alone and with no simulation. Rows W1 to
W5 are that review's findings, with its estimates from the kit's Liberty
tables.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - In a write of word 15 the write wordline opens before the write data
       reach the bitlines (CLK to WWL against CLK to WBL: 0.606 against
       1.098 ns at ss -40 C), so the row is first written with the previous
       write's data.
     - Serious
     - The data flip-flops and their clock gate are gone. Each bit of D passes
       a multiplexer into a latch that is transparent while CLK is low, EN
       and WE at the pins ask for a write and both far-end returns have
       fallen. The write bitlines settle in the low phase before the write.
     - ``edge_race`` at every corner: rows write_data_lead (at least 0.2 ns)
       and write_passing_cells (no cell of a written row crosses other than
       once for its own new value).
   * - V2
     - ``ren`` from a minimum NOR2 rises in 0.65 ns at ss -40 C, and ``ren``
       to the read wordline takes 0.523 ns against 0.4 ns.
     - Serious
     - ``ren`` leaves the controller through a hand-placed sg13g2_buf_8.
       ``wen`` loads only the decoder and keeps its gate (W3).
     - ``access`` at ss, both temperatures (ren_to_rwl_ns, access_ns).
   * - V3
     - With a 2 ns low phase at ss -40 C the address latches kept the old
       address and writes landed in the wrong word.
     - Serious
     - The ``ren`` driver shortens the close path. The shortest low phase
       is measured once at ss -40 C and stated in the datasheet.
     - ``make clock-sweep`` (``clock_sweep`` bench at ss), recorded in the
       datasheet.
   * - V4
     - Trip to Q is 0.347 ns at ss -40 C against 0.3 ns, and mismatch adds
       about 50 ps to access that no row sees.
     - Serious
     - Faster rising path through the sense latch, and a project row of read
       access under mismatch on a read-path bench of real blocks.
     - ``access`` at ss (trip_to_q_ns); ``read_path`` at ss, -40 and 85 C,
       10 mismatch samples (row read_access_mismatch).
   * - V5
     - The write margin sweep lowers WBL only, so it never judges writing
       the other storage node.
     - Minor
     - Each sample sweeps both sides and the smaller margin counts.
     - ``bitcell`` at every corner (row write_margin), which also prints
       each side.
   * - V6
     - Comments that runs contradict: keeper current, precharge turning off
       before the wordline, stray wordline height.
     - Minor
     - Each comment now says what the runs show.
     - The runs named in the block comments.
   * - W1
     - The data multiplexers' select comes from the EN and WE pins through
       two gates and a buffer into 16 select inputs, so EN and WE at 0.6 ns
       of setup reach the data latches after they close, and a read then a
       write stores the previous write's data (estimate).
     - Serious
     - EN and WE get their own setup of 1.2 ns, and ``edge_race`` launches
       them at that limit in a read then a write and in an idle then a
       write.
     - ``edge_race`` at every corner (rows edge_race_data and
       write_data_lead).
   * - W2
     - A reset released while CLK is high left ``wdata`` unknown until the
       first write.
     - Minor
     - The data latches take RST_N on their reset and clear ``wdata``.
     - ``controller`` reset test (row controller_reset) on the RTL in every
       sign-off run, and ``make ctrl-reset-gates`` on the synthesised
       netlist, run outside CI on 2026-12-24 (no unknown output).
   * - W3
     - A buf_8 on ``wen`` would add about 0.13 ns to both of its edges,
       because the ``wen`` net is light.
     - Minor
     - Only ``ren`` is buffered.
     - ``edge_race`` (write_data_lead) and ``make clock-sweep``.
   * - W4
     - The far-end returns fall before the last row's wordline has fully
       closed, so a write bitline can move while it closes.
     - Minor
     - The data path after the returns is longer than the last stage's
       close. ``edge_race`` watches every written row in every cycle, so a
       cell of another row that moves is counted.
     - ``edge_race`` at every corner (row write_passing_cells).
   * - W5
     - The stock OpenROAD flow may buffer the clock before the latch gates
       and resize or remove the hand-placed buffers.
     - Minor
     - Found in the first flow runs: the flow's own tree of buf_4 closed the
       latches 0.21 to 0.49 ns after the pin, hold repair put a delay cell on
       every input, and power at tt rose to 324.1 uW. The RTL now places
       three buf_4 clock drivers by hand, the flow builds no tree of its own,
       and every hand-placed cell is dont_touch and checked after routing.
     - ``controller_flow`` (rows controller_slack and controller_route, slow
       and fast Liberty with 5% derate), ``power`` at tt (row average_power)
       and ``edge_race`` at every corner.

Review of the controller after the flow
---------------------------------------

The flow forced changes to the controller's clock, reset and drivers. The
changed plan was reviewed by reading alone, from the specification and the
changed plan, after those changes had been built and simulated at one corner,
so this review came after the build rather than before it. Rows C1 to C5 are
its findings, with its hand estimates from typical standard-cell figures.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With A and D unknown during reset, or the clock stopped high through
       reset, the data latches (which had lost their reset so that a reset
       during a write would not clear the word) keep an unknown wdata until
       the first write.
     - Serious
     - A and D are gated by RST_N through three hand-placed buf_2, so the
       address and data latches take zeros in the low phase once both
       returns have fallen. The datasheet asks for at least one low phase of
       CLK while RST_N is low.
     - ``controller`` reset test, now with A, D, EN and WE unknown through
       reset, on the RTL and the gate netlist (row controller_reset).
   * - C2
     - The power row was not shown after the change. The three clock drivers
       now charge the latch gates from the macro supply, and the netlist from
       write_cdl carries no routed wire, so a power run reads low.
     - Serious
     - The clock drivers are buf_4 rather than buf_8, and ``make ctrl`` adds
       each routed net's capacitance from the flow's SPEF to the netlist
       (``dav8t.spef_caps``).
     - ``power`` at tt (row average_power) on the routed netlist with its
       wire.
   * - C3
     - The pin setup and hold were carried over while the latches moved one
       buffer behind the pin, and hold repair added a delay cell on one
       input.
     - Minor
     - The flow's SDC holds every input to the datasheet's setup (maximum
       input delay of the period less the setup) and hold (minimum input
       delay of 0.1 ns), and the routed controller meets them at the slow
       and fast Liberty with 5% derate. The delay cell is on RST_N.
     - ``controller_flow`` (row controller_slack); ``edge_race`` launches
       every input together at the setup limits and at the hold limit at
       every corner.
   * - C4
     - The release of RST_N has no stated recovery, and a release just before
       the edge can leave the EN latch marginal and cut a wordline short.
     - Minor
     - RST_N is timed in the SDC with the setup of EN (1.2 ns) and the hold
       of 0.1 ns, which covers the EN latch's recovery and removal, and the
       datasheet states both. No transistor run sweeps the release.
     - ``controller_flow`` only; the transistor sweep of the release is not
       built.
   * - C5
     - The claim that a reset during a write leaves every bit of the word
       old or new rests on the model, whose write follows its own equations.
       A write wordline cut to a runt pulse can leave a cell near its trip
       point.
     - Minor
     - None in the logic. The datasheet states that the word being written
       when reset falls is undefined. On transistors no write wordline
       was cut shorter than 0.3 ns and every cell ended at a rail. A reset
       0.3 ns before the edge at tt wrote zeros, which the model does not
       show.
     - ``reset_write`` at tt and ss, -40 C, run by hand on 2026-12-25 (RST_N
       from 0.3 ns before to 2.5 ns after the edge, 384 of 384 bits right);
       ``controller`` bench on the model.

Review of the signed-off macro
------------------------------

The signed-off macro was read again as at a design review, with its access
waveforms at ss and tt and its function runs, and the CI run was timed. Rows
X1 to X5 are its findings, each shown by a run at commit b430841. Rows P1,
P2 and P4 come from a fresh reading of the plan for the work beyond the
specification.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - In ``access`` at ss, 1.08 V, the read wordline fell 0.80 ns after
       ``ren`` against 0.336 ns for the opening edge, so a 50% clock ran at
       200 MHz at most at ss, -40 C. The precharge turned on as ``ren``
       fell, so every column reading 1 conducted through its precharge
       device and the still-open read port for about 0.8 ns.
     - Serious
     - The close path is sized as a timed path (enable input 5.0/4.0 um,
       row gate enable NMOS 0.8 um, driver PMOS 1.4 um, wordline NMOS
       2.4 um), and ``wen`` leaves the controller through an and3_2. The
       precharge gate is ``ren`` OR REN_FAR, so the precharge block has a
       REN_FAR port and turns on only once the read wordline has closed.
     - ``macro_rw`` at every corner: rows read_wordline_close and
       write_wordline_close (at most 0.35 ns), precharge_open_order and
       precharge_close_order (at least 0 ns). ``make clock-sweep`` at a 50%
       clock (datasheet).
   * - X2
     - Power was 285.0 uW against 300 uW, 125.2 uW of it in the controller.
     - Serious for margin
     - The precharge overlap is gone (X1), and the 16 hold multiplexers of
       the write data latches and their two select buffers are removed,
       since those latches already hold through their gated clocks.
     - ``power`` at tt (row average_power): 211.3 uW in the CI run at
       commit 09aa33e. ``controller_power`` and a copy of the power deck
       with one supply a part, run by hand: controller 106.6 uW, periphery
       101.1 uW, array 3.6 uW (design notes).
   * - X3
     - ``access`` at tt, -40 C, 1.32 V stopped with a timestep too small at
       105.8 ns, in a steady high phase.
     - Minor
     - A 1 pS shunt on every node of the access deck (rshunt). Changing
       gmin and abstol left the failure at the same time point.
     - ``access`` at that point in ``make plots`` (datasheet curve).
   * - X4
     - The datasheet gave no hold time for Q.
     - Minor
     - ``dav8t.readback`` measures the earliest fall of a Q that held 1
       through 90% of VDD after a read's rising edge at the CLK pin, and
       the datasheet states it at ff.
     - ``macro_rw`` at every corner (figure q_hold_ns).
   * - X5
     - ``.ci/run`` took 270 CPU minutes on 8 cores, so a 2-core machine
       would not end inside CI's 120 minutes.
     - Serious for the project
     - ``edge_race`` is folded into ``macro_rw``, the keeper hold runs on a
       block-level deck, ``read_path`` runs at ss, -40 C only, and the
       rows of the close path and of read-0 margin ride on ``macro_rw``.
       Power and access are preloaded by initial conditions, the
       wordline-driver fault is
       judged on the decoder's one run at ss (row read_wordline_open, the
       plan's budget of that stage) rather than on 10 ``read_path`` runs,
       and the measurements after each run keep one OpenBLAS thread.
     - The CPU time of ``.ci/run`` in the README: 165.2 CPU minutes and
       26.1 minutes of wall time on 8 cores at commit 09aa33e.
   * - P1
     - A faster close alone does not give 333 MHz, because the address
       latches still wait for the far-end returns.
     - Serious
     - The target is 250 MHz at ss, -40 C with the returns kept. The third
       predecode input that would let the latches open at the falling edge
       is not built, and ``signoff/pending`` lists it.
     - ``make clock-sweep`` at a 50% clock, with the stray wordline of each
       run (datasheet).
   * - P2
     - A precharge released by REN_FAR alone would let go about 0.15 ns
       after the wordline opens and add about 0.25 ns to access.
     - Serious
     - The gate is ``ren`` OR REN_FAR, so ``ren`` alone still turns the
       precharge off on the opening edge.
     - ``macro_rw`` at every corner (rows precharge_open_order and
       precharge_close_order, both edges), ``access`` at ss.
   * - P4
     - The plan's additions do not fit the CPU budget.
     - Serious
     - Rows that share a corner and a sequence share one whole-macro run,
       and the CPU time of each CI run is measured (165.2 CPU minutes at
       commit 09aa33e).
   * - P5
     - The plan's block budgets added to about 3,480 um2 against a core of
       2,800 um2, and the controller's cells alone take about 1,040 um2.
     - Serious for the budget
     - Block budgets from their devices, a core of 3,200 um2 (12.5 um2 a
       bit) and a macro of about 4,800 um2.
     - ``make layout``: the core's assembly script prints each block's box
       and the core's area against these budgets (README, core).
     - As X5.

Review of the close-path change
-------------------------------

The change of X1, with the bench changes of X5, was reviewed before it was
built by one reviewer who had only the specification and the changed plan.
It ran small decks of its own on the kit's devices (a decoder row with its
enable line, replica and wordline load, the precharge gate, one read
bitline). Rows H1 to H5 are its findings and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - The planned sizes (enable PMOS 3.0 um, row enable NMOS 1.0 um,
       driver PMOS 1.6 um) slowed the opening edge from 0.368 to 0.488 ns
       at ss, -40 C in the reviewer's deck, because the enable line and the
       row gate's output carry more gate.
     - Serious
     - The close path was sized by a sweep of the ``decoder`` bench at ss
       (eight variants) with the enable NMOS widened with its PMOS. The
       chosen sizes give 0.335 ns for the opening and 0.311 ns for the
       close there, and the precharge gate's ``ren`` NMOS is 1.2 um.
     - ``access`` at ss (ren_to_rwl_ns 0.338 ns, access 1.214 ns at -40 C,
       run by hand); ``macro_rw`` (precharge_open_order at ff).
   * - H2
     - The planned sizes missed the 0.35 ns close at ss (0.371 ns).
     - Serious
     - Wider enable input and driver (H1). The read wordline then closed
       in 0.316 ns at ss. The write wordline closed in 0.376 ns behind the
       and3_1 on ``wen``, whose falling edge took 177 ps, so ``wen`` now
       leaves through an and3_2.
     - ``macro_rw`` at every corner (rows read_wordline_close and
       write_wordline_close).
   * - H3
     - A keeper hold only as long as the bitline needs to settle against
       the keeper no longer fails on a lost keeper.
     - Serious
     - The hold moved to a block-level deck (decoder, array, precharge,
       sense, Q loads) and is 4 us long. Without the keeper Q flipped at
       0.96 us at ff, 1.32 V and at 2.11 us at fs, 1.08 V, so 2 us, the old
       length, would have missed it at fs.
     - ``keeper_hold`` at ff and fs, 1.08 and 1.32 V (row keeper_hold); a
       copy without the keeper, run by hand, gave 16 errors at fs, 1.08 and
       1.32 V.
   * - H4
     - A preload by initial conditions that names a node that does not
       exist is ignored by ngspice with no error.
     - Minor
     - The keeper deck counts, per word, the storage nodes more than 5% of
       VDD from their rail, and its figure rests on a measure that finds
       nothing unless every count is zero. The power deck, which now
       preloads the inverse of each word, carries the same count. The
       standby deck starts every cell at 0 by initial conditions with the
       same node names and checks only that each node is at a rail, not
       which, so it rests on the power deck's count in the same CI run.
     - ``keeper_hold`` (a copy with one cell preloaded wrong, run by hand,
       gave no figure); ``power`` at tt (figure t_preload).
   * - H5
     - The bench changes as planned still came to 178 to 199 CPU minutes.
     - Minor
     - The close and precharge rows and the read-0 margin ride on
       ``macro_rw`` rather than on extra ``access`` runs, so ``access`` runs
       at tt and ss only.
     - As X5.

Review of the controller's write-data change
--------------------------------------------

The removal of the data latches' hold multiplexers and the and3_2 on ``wen``
were reviewed before they were built, by one reviewer who had only the
specification and the changed plan. It read the kit's Liberty and ran Icarus
benches of its own on a gate model of the changed controller (directed cases
and 7 random runs of 4000 cycles with EN and WE skewed by up to 200 ps). No
word was written wrong and wdata was never unknown after reset. Rows G1 to
G4 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Without the multiplexer the hold of D at the data latches rests on
       the clock edge at the CLK pin. From Liberty, the slack at the slow
       corner reaches zero with a CLK edge of about 270 ps (20 to 80%).
     - Minor
     - The SDC drives CLK from a buf_4, as the benches do, and the
       datasheet asks for a CLK edge no slower than that.
     - ``controller_flow`` (row controller_slack, hold at both corners).
   * - G2
     - A release of RST_N while CLK is low, with EN and WE low, can leave
       the write data latches holding D instead of zeros.
     - Minor
     - None in the logic. wdata is known either way and every write sets
       it, so the datasheet says so.
     - ``controller`` reset test on the RTL and the gate netlist (row
       controller_reset).
   * - G3
     - The controller's comments still described the removed multiplexers.
     - Minor
     - The comments now say that a dip of data_hold in the low phase can
       load D, which moves only the write bitlines.
     - Read of rtl/dav8t_ctrl.sv.
   * - G4
     - D now reaches the closed latches' D pins, so the saving is less than
       the removed cells' share.
     - Minor
     - The saving is quoted from the power run.
     - ``power`` and ``controller_power`` at tt.

Review of the core floorplan
----------------------------

The core floorplan (``doc/floorplan.rst``) changes the plan's shapes and
joins: the decoder spans the core's height, ``ren`` and the far-end return
reach the precharge and sense rows through the decoder's edge, and the
precharge moves the odd columns' read bitlines over. It was reviewed before
any block was drawn, by a fresh reader given only the specification and the
changed plan, by reading alone and with hand estimates. Rows F1 to F10 are
its findings, and the floorplan was changed as the Fix column says before
the blocks were drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A keep-out of 0.3 um on every layer leaves two wells 0.6 um apart
       across an edge, against NW.b's 0.62 um.
     - Serious
     - NWell keeps 0.35 um from an edge that faces another block.
     - DRC of ``dav8t_core`` (its own configuration).
   * - F2
     - Supply enters the 68 um rails at the decoder only, about 30 ohm a
       rail, so 16 output buffers switching together move the far column's
       rail by about 45 mV. The extraction is of capacitance alone and no
       run sees it.
     - Serious
     - Not built here. Straps on Metal5 joining every rail from above come
       with the macro's layout, and ``signoff/pending`` lists them.
     - None yet (``signoff/pending``, core_supply_straps).
   * - F3
     - The precharge's enable gate drives about 30 fF and may not fit in
       two column slots, so the far column's precharge would still be on as
       its wordline opens.
     - Serious
     - The gate is spread over as many slots as it needs, and the
       precharge's own row times ``ren`` to ``pre`` turning off.
     - ``precharge_restore`` bench in the precharge's configuration; the
       rows precharge_open_order and precharge_close_order on ``macro_rw``.
   * - F4
     - A replica wordline wire folded at minimum pitch couples mostly to
       itself, so it carries about half a wordline's capacitance and the
       return falls early.
     - Serious
     - The copy is folded over grounded lines and its extracted capacitance
       is matched to the array's extracted wordline within 10%.
     - The decoder's own bench (return after the last wordline's close),
       and precharge_close_order on ``macro_rw`` at every corner.
   * - F5
     - Nothing backed a 25 um decoder, and at the plan's 30 um the core is
       3,630 um2 (14.2 um2 a bit), 13% over the plan's 3,200 um2.
     - Serious for the budget
     - The decoder's width is taken from its drawn rows, and the core's area
       is reported against the plan.
     - ``make layout`` (the core's assembly script), README and datasheet.
   * - F6
     - Each write-data line will run up to about 95 um along the
       write-driver row, far more than the 5 fF estimate.
     - Serious
     - The macro's top carries a graded estimate, 30 um plus 4.23 um a
       column at 0.12 fF/um (3.6 to 11.2 fF), until the bus is drawn.
     - ``macro_rw`` at every corner (rows write_data_lead and the function
       rows).
   * - F7
     - Dropping ``ren``'s estimate from 12 to 5 fF before the controller is
       routed could hide a slow ``ren``.
     - Minor
     - ``ren`` keeps 12 fF until its route is extracted.
     - ``access`` at ss (read_access).
   * - F8
     - The decoder's corners are more than 20 um from the array's tie rows.
     - Minor
     - Every block carries its own ties.
     - The project's rule script on every drawn block (LU.b), ``make rules``.
   * - F9
     - Above the array the read bitline is no longer shielded by the write
       bitlines, and a sense cell's switching nodes can kick a read-0
       bitline.
     - Minor
     - Each sense cell keeps a supply line between its read bitline and its
       switching nodes and its neighbour's.
     - ``macro_rw`` at sf (row read0_margin), on the extracted sense row.
   * - F10
     - An abutment pin given as one of two layers leaves the core open.
       Sense cells 0 and 15 sit at the row's ends with no dummies.
     - Minor
     - Every pin between blocks has one layer and one place in
       ``layout/floorplan.py``. No end dummies are drawn. The kit's models
       carry no well-proximity effect, so no run would see one.
     - LVS of ``dav8t_core``.

Findings while drawing the core
-------------------------------

Rows D1 to D3 were found by the runs of the drawn blocks, after the
floorplan review. Each is in the design notes with its cause.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With the decoder extracted, a write with A at its setup limit after a
       read of the previous word opened that word's write wordline in full
       at ss (1092 mV), because the drawn predecode lines deselect 0.15 ns
       later than the schematic's estimates.
     - Serious
     - The write enable's NMOS is 0.5 um instead of 2.0 um, so the write
       wordline opens about 0.2 ns later. A's setup stays 0.6 ns.
     - ``macro_rw`` at every corner (row stray_wordline, 70.4 mV at ff and
       37.8 mV at ss in the CI run at commit 3d7b3f5; rows write_data_lead
       and write_passing_cells).
   * - D2
     - The sense cell does not fit the plan's 7 um with one finger a
       device.
     - Minor
     - The cell is 8.55 um tall and extracts to its 20 devices.
     - ``make layout`` (the core's box against the plan) and the sense
       cell's configuration (sense_trip_to_q).
   * - D3
     - The precharge's restore of a bitline takes 0.54 ns at ss, longer
       than the 0.25 ns that the close path's budget gives the return and
       its gate.
     - Minor
     - The restore runs beside the address latch and predecoder and is held
       to 0.6 ns by the precharge's own row.
     - The precharge's configuration (precharge_restore).

Finding on the datasheet's access
---------------------------------

Row A1 came from a whole-macro run outside the project, with the inputs at
their setup limits; its figures are not in the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At ss, with A at its setup limit, the address, not ``ren``, opens the
       read wordline: access exceeds the datasheet's figure.
     - Minor
     - The datasheet states access for inputs settled early, this case
       within 3 ns.
     - No run yet (``signoff/pending``).
