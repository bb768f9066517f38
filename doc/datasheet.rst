dav8t datasheet
===============

dav8t is a 16-word by 16-bit single-port SRAM macro on IHP SG13G2 for a
microcontroller's register and scratch store. It uses sg13_lv MOS only and
runs from 1.08 to 1.32 V over -40 to 85 C. A word is a whole row, so there is
no column multiplexer and no half-selected cell.

The bitcell is the decoupled-read 8T cell. A two-transistor read buffer, gated
by the storage node and by the read wordline, pulls a single-ended read
bitline low, so a read never loads the storage nodes and the read SNM equals
the hold SNM. Each read bitline carries 16 cells and is sensed by a skewed
inverter with a conditional keeper and a transparent output latch. An access
controller in SystemVerilog, placed and routed by the kit's stock OpenROAD
flow, latches the inputs in the low phase of the clock and opens one wordline
in the high phase.

The core (the bitcell array, decoder, precharge, sense and write drivers) is
drawn under the kit's ordinary logic rules, each block to the array's pitch,
and the blocks abut with no wire between them. Every bench that holds a block
of the core simulates that block extracted (capacitance only), the array with
each column's neighbours. The controller is simulated from its routed
netlist with the routed wire capacitance, and the wires between the
controller and the core, which are not drawn yet, carry estimates. Each
figure names the run that made it and says whether it comes from the model,
the schematic or the extracted layout.

The design has no feedback amplifier and no self-biased block, so no
stability or start-up figure applies.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - Clock, 50% duty, 100 MHz nominal. It may stop in either phase.
   * - EN
     - input
     - Access enable, sampled at the rising edge.
   * - WE
     - input
     - Write when high, read when low, sampled with EN.
   * - A[3:0]
     - input
     - Word address, sampled at the rising edge.
   * - D[15:0]
     - input
     - Write data, sampled at the rising edge of a write.
   * - Q[15:0]
     - output
     - Read data, valid from the access time after a read's rising edge
       until the next read's rising edge.
   * - RST_N
     - input
     - Reset, active low. It clears the access enable at once and the
       address and write data in the next low phase.
   * - VDD, VSS
     - supply
     - One supply for array, periphery and controller.

Operation
---------

A cycle starts at the rising edge of CLK. During the low phase the input
latches are transparent, every read bitline is precharged and every wordline
is low. At the rising edge the latches close. A read raises ``ren``, which
turns the precharge off, opens the read wordline of the addressed row and opens
the output latches. A write raises ``wen``, which opens the write wordline
onto write bitlines that already carry the new data. At the falling edge the
wordline closes and the output latch holds Q. The precharge turns on again
only once ``ren`` has fallen at the far end of the decoder as well, so that no
read port is still open while the read bitlines are pulled up.

The latches for A, EN and WE take a new value only after ``ren`` and ``wen``
have fallen at the far end of the decoder, so that no other row's wordline can
open while the address moves. Q falls to 0 when the output latch opens at a
read's rising edge and rises again when a 1 is read, so Q is valid only from
the access time on.

The write data latches follow D while CLK is low, but only when EN and WE at
the pins ask for a write and both far-end returns have fallen. Their clock is
held off in every other cycle. The write bitlines therefore move in the low
phase ahead of a write, after the previous cycle's wordline has closed, and
stay still through reads, where they shield the read bitlines.

Reset
-----

RST_N low clears the access enable at once, so a reset during a write closes
the write wordline without moving the address under it. While RST_N is low
the address and write data latches take zeros in each low phase, once both
far-end returns have fallen, whatever A and D carry. CLK must therefore run
for at least one low phase while RST_N is low. The word being written when
reset falls is undefined. The release of RST_N has the setup and hold of EN.
If RST_N is released while CLK is low and EN and WE are low, the write data
latches may take D instead of zeros. The write bitlines then hold a known
word until the next write sets them.

The ``reset_write`` bench lets RST_N fall 0.3 and 0.05 ns before the edge
of a write of word 5 and 0.1, 0.3, 1.0 and 2.5 ns after it, and reads three
other words and a rewritten word 5 after each reset. In its runs at tt and at
ss, -40 C, on 2026-12-25 (commit 7fdb537's circuits), every one of the 384
bits read was right. Even a reset 0.1 ns after the edge left the write
wordline open for about 0.8 ns at tt and 1.1 ns at ss, so over all cases it
stayed open for 0.3 to 3.5 ns, and every cell of word 5 ended at a rail.
Word 5 took its new data in every case but one. With RST_N falling 0.3 ns
before the edge at tt it took zeros, most likely because the reset gates had
already turned D to zeros at the transparent data latches while the reset
had not yet reached the enable latch. The controller's inner nodes were not
saved in that run. The model gives old or new data for a cut write, so it
does not show this case.

Timing
------

Input setup and hold are given at the pins, against the 50% point of the
rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Parameter
     - Value
     - Run
   * - Setup of A and D
     - 0.6 ns
     - ``macro_rw``, inputs launched 0.6 ns before the edge;
       ``controller_flow``
   * - Setup of EN, WE and the release of RST_N
     - 1.2 ns
     - ``macro_rw``, EN and WE launched 1.2 ns before the edge;
       ``controller_flow`` (RST_N by timing alone)
   * - Hold of A, EN, WE, D and RST_N
     - 0.1 ns
     - ``macro_rw``, inputs launched 0.1 ns after the edge;
       ``controller_flow`` (minimum input delay)
   * - Hold of Q after a read's rising edge
     - 0.33 ns
     - ``macro_rw`` at ff, 1.32 V, 85 C: earliest fall of a Q that held 1
       through 90% of VDD, from CLK at the pin, 0.338 ns in the CI run at
       commit 3d7b3f5 (Results); 0.493 ns at tt, 0.817 ns at ss

EN and WE need the longer setup because they select the write data latches
before the edge as well as the enables. The routed controller meets these
figures at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
with a 5% derate, with a worst slack of 0.118 ns and no routing violation
(``controller_flow`` in the CI run). The hold time is set below the clock to
output of a kit flip-flop at the fast corner, so a processor's flip-flops can
drive the pins directly: the kit's standard-cell Liberty at the fast corner
(1.32 V, -40 C) gives ``sg13g2_dfrbpq_1`` at least 0.106 ns from clock to Q,
at its sharpest clock and lightest load. The hold of D at the write data
latches is timed with CLK driven by a kit buf_4, as in the benches, so the
clock edge at the pin must be no slower than that of a buf_4 into the pin.
From the kit's slow Liberty the hold of D runs out at an edge of about 270 ps
(20 to 80%).

Clock phases
~~~~~~~~~~~~

The low phase must cover the closing wordline, its far-end return, the address
latches and predecoder and, ahead of a write, the write data path and the
precharge, which now waits for the return. The high phase must let the output
latch catch a read and let a write wordline flip its cells. ``make
clock-sweep`` runs 40 random reads and writes over eight words on the
extracted array at a 50% clock, and with one phase shortened and the other at
5 ns, reads Q 0.5 ns before the next rising edge and records the highest
wordline outside its own cycle.

.. list-table::
   :header-rows: 1

   * - Corner
     - Fastest 50% clock
     - Stray wordline there
     - Next faster point
     - Minimum high phase
   * - ss, 1.08 V, -40 C
     - 286 MHz (1.75 ns a phase)
     - 30 mV
     - 333 MHz fails
     - 1.0 ns
   * - tt, 1.2 V, 27 C
     - 400 MHz (1.25 ns a phase)
     - 40 mV
     - 500 MHz fails
     - 0.5 ns or less

At ss a low phase of 1.5 ns fails with a 5 ns high phase too, so the low phase
sets the limit there, and 250 MHz (2 ns a phase) passes with 29 mV of stray
wordline. At tt a low phase of 1 ns fails with either high phase. The
specification's 100 MHz has 5 ns a phase. A 333 MHz clock at ss needs the
address latches to stop waiting for the returns, which is not built
(``signoff/pending``). Every point that the sweep ran is below, as ``python3
-m dav8t.sweep`` tabulates it, failures too. The points ran with ``make
clock-sweep`` on 2026-12-25, at the circuits of commit c67054f, three to
four at a time beside other runs. The ss points at 2, 1.75 and 5/1.5 ns ran a
second time after their first runs timed out under that load. The sweep ran
before the periphery was drawn and has not been run on the drawn core, whose
predecode lines are slower (design notes), so these clock figures are the
schematic periphery's.

.. list-table::
   :header-rows: 1

   * - Corner
     - High (ns)
     - Low (ns)
     - Clock (MHz)
     - Bits right
     - Stray wordline (mV)
     - Result
   * - ss
     - 5
     - 1.5
     - 154
     - 174 of 304
     - 146
     - fail
   * - ss
     - 5
     - 1.25
     - 160
     - 168 of 304
     - 1116
     - fail
   * - ss
     - 2
     - 2
     - 250
     - 304 of 304
     - 29
     - pass
   * - ss
     - 1.75
     - 1.75
     - 286
     - 304 of 304
     - 30
     - pass
   * - ss
     - 1.5
     - 1.5
     - 333
     - 174 of 304
     - 103
     - fail
   * - ss
     - 1
     - 5
     - 167
     - 304 of 304
     - 29
     - pass
   * - tt
     - 5
     - 1
     - 167
     - 253 of 304
     - 39
     - fail
   * - tt
     - 5
     - 0.75
     - 174
     - 168 of 304
     - 1225
     - fail
   * - tt
     - 1.25
     - 1.25
     - 400
     - 304 of 304
     - 40
     - pass
   * - tt
     - 1
     - 1
     - 500
     - 253 of 304
     - 39
     - fail
   * - tt
     - 0.75
     - 0.75
     - 667
     - 168 of 304
     - 1224
     - fail
   * - tt
     - 0.5
     - 5
     - 182
     - 304 of 304
     - 39
     - pass

Access
~~~~~~

Read access is taken from the rising edge of CLK at the pin to the last Q bit
of a read of word 15 after word 0, the slowest word, with every input settled
9.7 ns before the edge (``access`` bench on the extracted array, with the
periphery from its schematics). With A at its 0.6 ns setup limit, the address
rather than ``ren`` opens the read wordline at ss, so access there is longer
than this table gives, though within the specification's 3 ns. Every row is from
``make plots`` on 2026-12-25 at the circuits of commit c67054f, before the
periphery was drawn, and was not run again. The CI run at commit 3d7b3f5,
with the whole core extracted, gave 0.744 ns at tt and 1.249 ns at ss,
-40 C (0.414, 0.339, 0.262 and 0.234 ns by stage), and 1.217 ns at ss,
85 C. All figures are in ns.

.. list-table::
   :header-rows: 1
   :widths: 22 15 15 15 15 15

   * - Corner
     - CLK to ``ren``
     - ``ren`` to read wordline
     - Read wordline to sense trip
     - Sense trip to Q
     - Access, CLK to Q
   * - tt, 1.2 V, 27 C
     - 0.251
     - 0.214
     - 0.140
     - 0.133
     - 0.738
   * - tt, 1.2 V, -40 C
     - 0.248
     - 0.208
     - 0.141
     - 0.132
     - 0.730
   * - tt, 1.2 V, 85 C
     - 0.254
     - 0.218
     - 0.142
     - 0.133
     - 0.746
   * - tt, 1.08 V, 27 C
     - 0.319
     - 0.269
     - 0.183
     - 0.173
     - 0.944
   * - tt, 1.32 V, 27 C
     - 0.207
     - 0.177
     - 0.114
     - 0.108
     - 0.605
   * - tt, 1.32 V, -40 C
     - 0.201
     - 0.169
     - 0.112
     - 0.105
     - 0.587
   * - ss, 1.08 V, -40 C
     - 0.404
     - 0.338
     - 0.245
     - 0.233
     - 1.221
   * - ss, 1.08 V, 27 C
     - 0.402
     - 0.341
     - 0.237
     - 0.229
     - 1.208
   * - ss, 1.08 V, 85 C
     - 0.398
     - 0.339
     - 0.233
     - 0.220
     - 1.190
   * - ff, 1.32 V, -40 C
     - 0.167
     - 0.139
     - 0.091
     - 0.086
     - 0.483
   * - ff, 1.32 V, 85 C
     - 0.177
     - 0.148
     - 0.097
     - 0.090
     - 0.513
   * - fs, 1.08 V, -40 C
     - 0.333
     - 0.280
     - 0.184
     - 0.175
     - 0.971
   * - fs, 1.08 V, 85 C
     - 0.326
     - 0.279
     - 0.179
     - 0.170
     - 0.954

The slowest point is ss at -40 C, and access barely moves with temperature at
any corner, while supply moves it by about 20% for each 0.12 V at tt. The
point at tt, -40 C, 1.32 V ran through with the access deck's node shunt
(design notes).

The specification allows 3 ns at ss and 1.08 V at both temperatures, and
2 ns at tt as a stretch. Under mismatch (10 samples of ``read_path`` at ss,
-40 C) ``ren`` to Q is at most 0.905 ns against the project's 1.15 ns (CI run
at commit 3d7b3f5, Results).

Power
-----

Average power at 100 MHz, tt, 1.2 V, 27 C is 221.6 uW with the controller
and the whole core extracted (``power`` in the CI run at commit 3d7b3f5,
Results), against the specification's 300 uW. The run writes each word over
its preloaded inverse and reads it back, 32 cycles in all, so every write
flips 16 cells and toggles every write bitline; that is 2.22 pJ a cycle.
Before the periphery was drawn the same run gave 211.3 uW. The difference
came with the drawn periphery, whose extracted wire replaced the estimates
(the precharge's gate line alone extracts at 19.6 fF against its 8.2 fF
estimate); no run splits it further. A copy of that earlier deck with the
array, the controller and the rest of the macro each on its own 1.2 V
source, run by hand on 2026-12-25 at the circuits of commit 08a7cd8, gave
211.3 uW in all; it was not run again with the drawn periphery:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Part
     - Power
     - Share
   * - Controller (routed, with its wire)
     - 106.6 uW
     - 50%
   * - Periphery: decoder, precharge, sense and write drivers
     - 101.1 uW
     - 48%
   * - Array
     - 3.6 uW
     - 2%

The array's own supply feeds only its cells: the bitlines are charged by the
precharge and the write drivers, so their energy is counted in the periphery.

Results
-------

Every row of the specification and the project's own rows, from ``.ci/run``
on a clean clone of commit 2a8b241 on 2026-12-25 (``signoff run`` of every
configuration). Every row was met and every configuration ended with
SIGNOFF PASS. The run at commit 3d7b3f5, with the same circuits, gave every
figure the same, and its macro configuration ended FAIL only on a fault
entry that named a check that configuration does not have, which now sits
in the decoder's configuration. "Extracted core" means all five blocks of
the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 26 16 14 44

   * - Row
     - Limit
     - dav8t
     - Run, corner, source
   * - function_typical, function_corners
     - 512 bits right
     - 512
     - ``macro_rw``, every corner, extracted core
   * - read_access
     - at most 3 ns
     - 1.249 ns
     - ``access``, ss 1.08 V -40 C, extracted core, inputs settled early
       (1.217 ns at 85 C)
   * - access_typical (stretch)
     - at most 2 ns
     - 0.744 ns
     - ``access``, tt, extracted core
   * - read_snm
     - at least 150 mV
     - 371 mV
     - ``bitcell``, ff 1.08 V, schematic cell, mean less 3 sigma of 50
   * - write_margin
     - at least 100 mV
     - 203 mV
     - ``bitcell``, sf 1.08 V, schematic cell, smaller side, mean less 3
       sigma of 50
   * - hold_snm_standby (stretch)
     - at least 0 mV
     - 240 mV
     - ``bitcell``, fs 0.7 V, schematic cell, mean less 3 sigma of 50
   * - read_current_ratio
     - at least 30
     - 7288
     - ``ion_ioff``, ff 85 C 1.08 V, schematic column
   * - standby_leakage
     - at most 1.5 nA a bit
     - 1.151 nA
     - ``standby``, ff 1.2 V 27 C, extracted core and routed controller
   * - average_power
     - at most 300 uW
     - 221.6 uW
     - ``power``, tt, extracted core and routed controller
   * - model_access (stretch)
     - none
     - 0.732 ns
     - ``model``, tt, the model with parameters from block runs
   * - model_access_error (goal)
     - at most 15%
     - 1.6%
     - model against ``access`` at tt
   * - controller_bench
     - no failed check
     - 0
     - ``controller``, RTL and gate netlist around the model
   * - controller_reset
     - no unknown output
     - 0
     - ``controller``, reset tests and bench, RTL and gate netlist
   * - controller_slack
     - at least 0 ns
     - 0.118 ns
     - ``controller_flow``, slow and fast Liberty, 5% derate, routed
   * - controller_route
     - no violation
     - 0
     - ``controller_flow``, routed controller
   * - keeper_hold (own)
     - no read-0 error
     - 0
     - ``keeper_hold``, ff and fs, 1.08 and 1.32 V, 85 C, extracted core,
       ``ren`` held 4 us
   * - stray_wordline (own)
     - at most 100 mV
     - 70.4 mV
     - ``macro_rw``, ff, extracted core (every corner judged)
   * - edge_race_data (own)
     - 256 bits right
     - 256
     - ``macro_rw``, the edge-timed reads, every corner, extracted core
   * - write_data_lead (own)
     - at least 0.2 ns
     - 0.567 ns
     - ``macro_rw``, fs, extracted core (every corner judged)
   * - write_passing_cells (own)
     - no cell
     - 0
     - ``macro_rw``, every corner, extracted core
   * - read_wordline_close (own)
     - at most 0.35 ns
     - 0.310 ns
     - ``macro_rw``, ss, extracted core (0.131 ns at ff)
   * - write_wordline_close (own)
     - at most 0.35 ns
     - 0.316 ns
     - ``macro_rw``, ss, extracted core (0.135 ns at ff)
   * - precharge_open_order (own)
     - at least 0 ns
     - 0.018 ns
     - ``macro_rw``, ff, extracted core (every corner judged)
   * - precharge_close_order (own)
     - at least 0 ns
     - 0.157 ns
     - ``macro_rw``, ff, extracted core (every corner judged)
   * - read_wordline_open (own)
     - at most 0.4 ns
     - 0.331 ns
     - ``decoder``, ss 1.08 V -40 C, extracted decoder and array
   * - read0_margin (own)
     - at least 100 mV
     - 447 mV
     - ``macro_rw``, sf 1.08 V -40 C, extracted core
   * - read_access_mismatch (own)
     - at most 1.15 ns
     - 0.905 ns
     - ``read_path``, ss -40 C, extracted core, 10 samples
   * - standby_controller (own)
     - at most 0.5 nA a bit
     - 0.384 nA
     - ``standby_controller``, ff 1.2 V 27 C, routed controller
   * - rbl_fall (array)
     - at most 0.25 ns
     - 0.218 ns
     - ``array_rbl``, ss, extracted array (``dav8t_array`` configuration)
   * - rwl_rise (decoder)
     - at most 0.4 ns
     - 0.337 ns
     - ``decoder_wordline``, ss, extracted decoder with copied wordline
       loads (``dav8t_decoder`` configuration)
   * - far_after_rwl (decoder)
     - at least 0 ns
     - 0.077 ns
     - ``decoder_wordline``, ff, extracted decoder (0.180 ns at ss)
   * - precharge_restore (precharge)
     - at most 0.6 ns
     - 0.541 ns
     - ``precharge_restore``, ss, extracted precharge
   * - precharge_release (precharge)
     - at most 0.2 ns
     - 0.168 ns
     - ``precharge_restore``, ss, extracted precharge
   * - sense_trip_to_q (sense)
     - at most 0.3 ns
     - 0.275 ns
     - ``sense_trip``, ss, extracted sense cell
   * - wbl_fall (write driver)
     - at most 0.35 ns
     - 0.316 ns
     - ``write_driver_fall``, ss, extracted write driver
   * - core_read (core)
     - at most 0.95 ns
     - 0.853 ns
     - ``core_read``, ss -40 C, the whole core extracted as one
       (``dav8t_core`` configuration)

Area
----

The bitcell is 4.23 by 1.18 um (4.99 um2). The array with a tie row at top and
bottom is 68.44 by 21.88 um, 1497.5 um2, or 5.85 um2 a bit.

The core is 98.57 by 38.43 um, 3788 um2, or 14.80 um2 a bit, against the
plan's 3,200 um2 (12.5 um2 a bit), 18% over. The blocks' boxes, as the
core's assembly script prints them (``make layout``):

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Plan (um)
     - Plan (um2)
   * - array
     - 68.44 by 21.88
     - 1497.5
     - 68.44 by 21.88
     - 1497.5
   * - decoder
     - 30.51 by 37.83
     - 1154.2
     - 30 by 22
     - 660
   * - precharge
     - 67.68 by 3.00
     - 203.0
     - 70 by 3
     - 210
   * - sense, 16 cells
     - 4.23 by 8.55 each
     - 578.7
     - 4.23 by 7 each
     - 474
   * - write drivers, 16 cells
     - 4.23 by 5.00 each
     - 338.4
     - 4.23 by 5 each
     - 339

The decoder covers the core's whole height, so its box includes the two
corners beside the write drivers and the sense row, which hold the address
inputs, predecoders, enable inputs and far-end returns and which the plan's
sum of block budgets leaves out. The sense cell is 1.55 um taller than its
budget because its 20 devices did not fit 7 um with one finger each. The
floorplan and the pins between blocks are in ``doc/floorplan.rst``.

.. image:: core_layout.png

The core as drawn (``make doc-layout``), decoder on the left, write drivers
below the array, precharge and sense rows above it.

Each block and the core pass the kit's DRC with no error and match their
schematics in LVS, and the project's rule script finds no LU.b or wide-metal
violation in any of them (``signoff run`` of each block's configuration and
of ``signoff/dav8t_core.toml``, SIGNOFF PASS in the CI run, and
``make rules``). Extracted, the core holds 3,065 MOS against its schematic's
2,920, because 143 of the decoder's devices and 2 of the precharge's are
drawn in two or three fingers.

Curves
------

.. image:: butterfly.png

Read (solid) and hold (dotted) butterfly curves of one cell at tt, 1.08 V,
mismatch sample 1 (``bitcell`` bench, schematic cell, ``make plots`` at the
circuits of commit c67054f). They lie on each other, because the read port does not
touch the storage nodes.

.. image:: bitcell_mismatch.png

Read SNM and write margin of 50 mismatch samples at each corner, 1.08 V
(``bitcell`` bench, schematic cell, ``make plots`` at the circuits of commit
c67054f). The dashed lines are the specification's limits.

.. image:: read_access.png

A read of word 15 after word 0 at tt (``access`` bench, extracted array,
``make plots`` at the circuits of commit c67054f). ``ren`` follows the clock, the read
wordline opens, bit 0's read bitline falls and Q rises. At the falling edge
the wordline closes first and the bitline is pulled up only once the far-end
return has fallen too.

.. image:: array_layout.png

The drawn array (``make doc-layout``). The bitcell alone is in
``bitcell_layout.png``.

.. image:: access_supply_temperature.png

Read access against supply at tt at three temperatures, and against
temperature at tt (1.2 V) and ss (1.08 V) (``access`` bench, extracted array,
``make plots`` at the circuits of commit c67054f).

.. image:: standby_temperature.png

Standby leakage per bit of the macro and controller at ff, 1.2 V, against
temperature (``standby`` bench, extracted array and routed controller, same
run). It is 1.15 nA at 27 C, where the specification gives its 1.5 nA, 0.24 nA
at -40 C, and grows about sevenfold to 8.39 nA at 85 C.

Model
-----

``model/dav8t.sv`` is a real-number SystemVerilog model of the macro with the
ports above. It wraps the controller by name, so it runs with the RTL or with
the gate netlist and the kit's Verilog, and it models the rest as delays and
one equation. Each enable and wordline is an inertial delay with its own rise
and fall. A read bitline falls from VDD to the sense trip point in
C_RBL (VDD - V_trip) / I_read, where C_RBL is the devices' capacitance plus
the column's wire from the extracted array, and Q is unknown from a read's
rising edge until it is valid. The energy of each clock, read and write and
the standby current add up in ``energy_pj``.

The ``model`` bench takes the parameters from three short decks at the corner
of the run (the controller's routed netlist with its loads, the decoder with
the extracted array, and a column of schematic cells with one sense), writes
them to a parameter file, runs the model in Icarus on the access bench's
sequence and prints the slowest read as ``model.access_ns``. The parameters
at tt are copied to ``model/tt/dav8t_params.svh`` by ``make model-params``
for the controller bench and the records. ``doc/model_records.rst`` gives the
stage-by-stage agreement and the long records run on the model.

Changes from the subthreshold original
--------------------------------------

The cell was published for subthreshold operation, with its read buffer
sized for leakage and a peripheral footer driver. dav8t runs at nominal
supply, so:

- The read buffer is sized for read current at 1.08 V (both devices 0.5 um),
  because access time and not leakage is the main figure here.
- The read buffer's foot is tied to VSS. There is no footer driver and no
  supply control of the cell, because at nominal supply the read current is
  thousands of times the leakage of 15 unselected ports.
- A read bitline carries 16 cells instead of hundreds, because bitline
  leakage sets the column height, and a keeper holds a read of 0 for any clock
  period.
- Sensing is one skewed inverter on a full-swing bitline. There is no
  sense-amplifier redundancy, because the swing is a large share of VDD.
- The decoder is static and the wordlines are timed by the clock phases.
