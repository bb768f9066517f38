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
inverter with a conditional keeper and a transparent output latch.

The bitcell array is drawn and extracted (capacitance only), and every bench
that holds the array simulates the extracted array with each column's
neighbours. The periphery and the controller are simulated from their
schematics and synthesised netlist, with estimated wire loads between the
blocks. Each figure names the run that made it.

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
     - Asynchronous reset of the access enables, active low.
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
wordline closes, the output latch holds Q and the precharge turns on again.

The latches for A, EN and WE take a new value only after ``ren`` and ``wen``
have fallen at the far end of the decoder, so that no other row's wordline can
open while the address moves. Reset clears the enable latches only, so a reset
during a write closes the wordline without moving the address, and the word
being written is left undefined.

Q falls to 0 when the output latch opens at a read's rising edge and rises
again when a 1 is read. Q is therefore valid only from the access time on.

The write data latches follow D while CLK is low, but only when EN and WE at
the pins ask for a write and both far-end returns have fallen. The write
bitlines therefore move in the low phase ahead of a write, after the previous
cycle's wordline has closed, and stay still through reads, where they shield
the read bitlines. Reset clears the write data to 0.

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
     - ``edge_race``, inputs launched 0.6 ns before the edge
   * - Setup of EN and WE
     - 1.2 ns
     - ``edge_race``, EN and WE launched 1.2 ns before the edge
   * - Hold of A, EN, WE and D
     - 0.1 ns
     - ``edge_race``, inputs launched 0.1 ns after the edge
   * - Low phase of CLK, ss, 1.08 V, -40 C
     - at least 2.5 ns
     - ``make clock-sweep``, high phase 5 ns

EN and WE need the longer setup because they select the write data latches
before the edge as well as the enables. The low phase must cover the closing
wordline, its far-end return, the address latches and predecoder and, ahead
of a write, the write data path. In the clock sweep of 2026-12-24 at ss,
1.08 V, -40 C (40 random reads and writes with the high phase at 5 ns, the
extracted array), low phases of 2.0 and 2.25 ns read back 174 and 253 of 304
bits, and 2.5 and 3.0 ns read back all 304. The fastest clock and the minimum
phases at tt are not measured yet.

The hold time is set below the clock to output of a kit flip-flop at the fast
corner, so a processor's flip-flops can drive the pins directly: the kit's
standard-cell Liberty at the fast corner (1.32 V, -40 C) gives
``sg13g2_dfrbpq_1`` at least 0.106 ns from clock to Q, at its sharpest clock
and lightest load. In ``edge_race`` the clock pin passes the same kit buffer
as the inputs but drives the larger load, so the inputs reach their pins less
than 0.1 ns after the clock.

Read access and its stages, for the slowest bit of a read of word 15 after
word 0 (``access`` bench on the extracted array, from ``.ci/run`` at commit
6195f44 on 2026-12-24):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Stage (ns)
     - tt
     - ss, -40 C
     - ss, 85 C
     - sf, -40 C
   * - CLK to ``ren``
     - 0.260
     - 0.422
     - 0.411
     - 0.323
   * - ``ren`` to read wordline
     - 0.211
     - 0.335
     - 0.335
     - 0.262
   * - Read wordline to sense trip
     - 0.140
     - 0.245
     - 0.230
     - 0.193
   * - Sense trip to Q
     - 0.135
     - 0.235
     - 0.225
     - 0.186
   * - Access, CLK to Q
     - 0.745
     - 1.238
     - 1.200
     - 0.964

The specification allows 3 ns at ss and 1.08 V at both temperatures, and
2 ns at tt as a stretch. Under mismatch (10 samples of ``read_path`` at ss)
``ren`` to Q is at most 0.845 ns against the project's 1.15 ns.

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

Figures
-------

The figures and the runs that made them are listed in the README's results
table, which is written from the sign-off run of 2026-12-24.

.. image:: butterfly.png

Read (solid) and hold (dotted) butterfly curves of one cell at tt, 1.08 V,
mismatch sample 1 (``bitcell`` bench). They lie on each other, because the
read port does not touch the storage nodes.

.. image:: read_access.png

A read of word 15 after word 0 at tt (``access`` bench): ``ren`` follows the
clock, the read wordline opens, bit 0's read bitline falls and Q rises.
