Design notes
============

Each failure met while the design was built, with its cause and its fix. The
run that showed it is named, and the corner where it matters.

Sense output stage too slow
---------------------------

The first sense took 280 ps from its skewed inverter to Q at ss, -40 C,
1.08 V, against 300 ps budgeted for the whole sense. The clocked inverter of
the latch had two stacked 0.3 um NMOS driving the latch node and a 1.8 um
output gate. We widened the stack to 0.8 um and the output PMOS to 1.6 um, and
shortened the keeper to 1 um so that its gate loads the skewed inverter less.
The stage then took 190 ps in a one-column deck run by hand that was not
kept. The ``access`` bench never reproduced that figure (0.347 ns at ss,
-40 C, in the sign-off run at commit c3b6d01), and the next note repairs it.

Enable latches cleared through their data input
-----------------------------------------------

Yosys folded the asynchronous clear of the EN and WE latches into the gate
and data inputs of plain latches, which races when reset is released. The
kit's resettable latch (now sg13g2_dllrq_1) is placed by hand in the RTL
under ``SYNTHESIS``, and the synthesis script fails unless it is there.

Decoder over its budget
-----------------------

The first decoder buffered each enable through two inverters before the row
gates, six stages from ``ren`` to the read wordline, and took 430 ps at ss
against 400 ps. The enable pin now drives its active-low line through one
skewed inverter and the row gate has the enable device next to its output.
The path is four stages and 298 ps (``decoder`` bench at ss).

Decoder bench stuck at the metastable point
-------------------------------------------

Without initial conditions, the operating point of the decoder bench left all
256 cells near their metastable point and had not converged after 15 minutes.
The bench now sets every cell with ``.ic``. The whole-macro benches converge
by source stepping and write every word that they read.

Write data lost at the hold limit
---------------------------------

With inputs launched 150 ps after the edge, ``edge_race`` at tt read 0x0000
from a word written with 0xA5A5. The data flip-flops are clocked through the
write-enable clock gate, so they sampled D about one cell delay after the
clock pin, when the next cycle's D had already arrived. D now passes a
low-transparent latch that closes on the clock pin itself, and the gated
flip-flops take the latch output.

Write turned into a read at ss
------------------------------

The first build of that fix let synthesis put an OR3 and an inverter between
the clock pin and the EN and WE latches, which also drove every address latch.
At ss, -40 C, those latches closed about 0.4 ns after the edge, and
``edge_race`` with inputs launched 0.3 ns after the edge saw a write of word
15 become a read after 1 ns, with the write wordline open for only part of
the cycle. Every input latch now closes on the clock pin itself. A, EN and WE
keep their old value through a multiplexer in front of the latch while either
far-end return is high, instead of through the latch enable. The multiplexers
and latches are placed by hand, because synthesis folds the multiplexer back
into the enable. ``edge_race`` now launches every input 100 ps after the edge,
just under the clock to output of a kit flip-flop at the fast corner, and
reads 144 of 144 bits at all five corners in the sign-off run of 2026-12-24.

Standby window overlapped the next write
----------------------------------------

A unit test of the stimulus found that the standby window for all ones ended
at the rising edge after the stop, 4.7 ns after EN and WE of the next write
had been launched. The windows now end 10 ns before the next edge.

Whole-macro runs too slow
-------------------------

At ``reltol=1e-4`` with ngspice's default solver the access sequence (135 ns)
took 14 CPU minutes at tt, so ``macro_rw`` would have taken over an hour a
corner. With ``reltol=1e-3`` and KLU it takes 3.3 minutes. A deck that held a
netlist ``.meas`` beside a ``run`` in its control block was simulated twice by
batch ngspice, so the power bench measures in the control block. The access time at
tt moved from 0.918 ns to 0.939 ns (2%), which we accept for every bench. The
maximum step is 250 ps in the long decks and 100 ps where a short pulse
matters, and it changed the run time by less than 15%.

Read enable slow at ss
----------------------

In the sign-off run of 2026-12-24 at commit c3b6d01, ``access`` at ss,
-40 C, took 0.523 ns from ``ren`` to the read wordline against the plan's
budget of 0.4 ns, though the decoder alone met it (0.298 ns in the
``decoder`` bench at ss). ``ren`` came from a minimum kit NOR2, which drives
the decoder, the precharge row, all 16 sense latches and about 100 um of
wire, with a 10 to 90% rise of 0.65 ns at ss, -40 C. ``ren`` now leaves the
controller through a hand-placed sg13g2_buf_8. ``wen`` drives only the
decoder, where a buffer would add its own delay to both edges, so it keeps
its gate.

Write wordline opened on the previous data
------------------------------------------

The data flip-flops loaded D at the rising edge behind a clock gate, so at
ss, -40 C the write bitlines settled 1.098 ns after the edge while the write
wordline opened at 0.606 ns, and every write first wrote the previous data
into its row. The flip-flops and the clock gate are gone. Each bit of D now
passes a multiplexer into a latch that is transparent while CLK is low, only
when EN and WE at the pins ask for a write and both far-end returns have
fallen. The write bitlines therefore settle in the low phase before the write.
The price is a longer setup for EN and WE (1.2 ns), because they select the
multiplexers, and the 16 data latches now see every clock edge. Power at tt
rose from 228.5 to 246.3 uW (``power`` at tt, run of 2026-12-24 on the
schematic with the array's estimated loads already removed).

Stray write wordline on the extracted array
-------------------------------------------

On the extracted array ``edge_race`` at ff saw 121.8 mV on WWL4 while WWL3
opened, against the project's row of 100 mV. Mirrored rows put the write
wordlines of rows 3 and 4 on Metal4 0.57 um apart, far closer than the
estimate of the first floorplan, and the row driver held an unselected line
with a 1 um NMOS. The hold-down NMOS of every row driver is now 2 um. The
``decoder`` bench, which now writes word 3 through the extracted array,
showed 114 mV on WWL4 at ff before and 64 mV after, with the opening of the
wordline 7 ps slower and its closing 18 ps faster.

Edge-race bench stopped at ss
-----------------------------

With the extracted array, ``edge_race`` at ss, 1.08 V, -40 C stopped 8.1 ns
into the run with "timestep too small" in ngspice, in the first reset cycle,
where no input moves. The run stopped at the same point when repeated.
With ``gmin=1e-15`` and ``abstol=1e-13`` in the deck it runs through and
reads 144 of 144 bits (``edge_race`` at ss, 2026-12-24). A smaller maximum
step and a tighter ``reltol`` were tried at the same time and ran past the
failing point as well, but were stopped to save time.

Sense latch over its budget
---------------------------

At ss, -40 C the sense took 0.347 ns from the trip of its skewed inverter to
Q against a budget of 0.3 ns, and mismatch added about 50 ps to access that
no row saw. The clocked inverter had its enable devices next to ln, so the
late signal s had to discharge the whole stack, and the long keeper gate
loaded s. The s devices now sit next to ln and the enable devices next to
the rails, the NMOS pair is 1.6 um, the output PMOS 2.4 um, and the keeper
is a minimum device gated by s in series with an always-on 0.15/1.0 um
device that sets its current. On the extracted array at ss, -40 C the
``access`` bench gave trip to Q 0.235 ns against 0.339 ns before (access
1.238 against 1.340 ns), and 20 mismatch samples of ``read_path`` gave a
worst read access of 0.859 ns against 0.950 ns. In the worst of those
samples the old precharge buffer closed the precharge 22 ps after the read
wordline opened, so its buffer is now 0.8/0.6 um and 4.0/1.2 um and closes it
at least 115 ps ahead. These runs were made on 2026-12-24 before the
initial-condition change below.

Cells left metastable by the operating point
--------------------------------------------

``access`` at ss, -40 C stopped at 7.8 ns with "timestep too small" once the
array was extracted. Cells that are never written are left near their
metastable point by the operating point (0.52 V on q in that run) and flip
during the reset cycles, and one such flip stopped the step control. A
``.nodeset`` on every storage node did not hold them. The stimulus file of
every whole-macro bench now gives every cell an initial condition of q = 0,
which the operating point holds (``access`` at ss, run of 2026-12-24).


Controller through the stock flow
---------------------------------

The first runs of the controller through the stock OpenROAD flow stopped in
three places. The Liberty's fanout limit of 8 could not be met on the data
select and on RST_N, which each drove 16 or more pins of hand-placed cells
that the flow may not touch. Each half of the data latches now has its own
select driver (sg13g2_buf_4) and reset driver (sg13g2_buf_2), kept apart in
synthesis. The tree builder must reconnect every latch's GATE_N, which
dont_touch forbids, so the latches leave dont_touch while the tree is built.
Hold repair must put buffers between a pin and the multiplexer behind it,
which dont_touch forbids too, so the hand-placed cells also leave it while
hold repair runs, which only inserts buffers. The timing script then checks
that all 49 hand-placed cells keep their masters.

OpenSTA gives a latch that borrows a setup slack of exactly zero, so the
stock hold repair would not add delay ahead of any latch. It now runs without
that guard, and the timing script takes a latch's setup margin as the borrow
left over at the closing edge. The keeper path through A1 of each hold
multiplexer is a false path.

The clock tree of sg13g2_buf_4 (three levels to the latches, two to the gates
of ``ren`` and ``wen``) closed the latches 0.21 ns after the edge at the pin
at the fast corner and 0.49 ns at the slow one (the flow's own timing), so
hold repair put a delay cell (sg13g2_dlygate4sd3_1) behind every A, D, EN, WE
and RST_N pin, 23 in all. In ``access`` at tt, CLK to ``ren`` rose from 0.260
to 0.370 ns and read access from 0.745 to 0.855 ns, standby leakage at ff,
1.2 V, 27 C rose from 1.104 to 1.377 nA a bit, and power at tt rose from
267.9 to 324.1 uW, over the limit of 300 uW (runs of 2026-12-24, one corner
each, on the first routed netlist). The RTL now drives the latches through
three hand-placed buf_4, eight loads at most each, and the ``ren`` and
``wen`` gates stay on the CLK pin. A hook deletes the clock while the flow's
tree builder runs and the SDC is read again after it, so the flow builds no
tree. Hold repair then adds one delay cell, on RST_N.

The netlist from write_cdl carries no wire, so ``make ctrl`` now adds each
routed net's capacitance from the flow's SPEF (364 fF over 107 nets).

Power over its limit
--------------------

With the hand-placed clock drivers, the routed wire and the reset gates on A
and D, power at tt was 307.9 uW against the limit of 300 (``power`` at tt,
2026-12-24). The clock drivers now charge the latches' gates from the macro
supply, where the bench's clock buffer charged them before. The controller
alone (``controller_power`` at tt, a run by hand) took 146.5 uW, 73.9 uW of it
with EN low, so the clock was half of it, and the routed wire 10.6 uW. The two
drivers of the sixteen data latches are now OR gates of CLK and data_hold, so
those latches see no clock edge in a cycle that asks for no write. The
multiplexer ahead of each latch still holds its value, so data_hold moving in
the low phase only opens a latch onto the value that it holds, and the SDC
disables the gating check that the timer infers there. The controller then
took 125.2 uW, and the macro 285.0 uW at tt.

Port buffers
------------

With A and D gated by reset (below), the flow's port buffering put a buf_1
behind each of the 22 inputs, which raised the controller's own standby at
ff, 1.2 V, 27 C to 0.540 nA a bit against the project's 0.5
(``standby_controller``). The flow now adds no port buffers, and the same run
gives 0.480 nA a bit.

Reset during a write
--------------------

The controller bench around the model read a word of 0000 after a reset in
the high phase of a write of that word. Reset cleared the write data latches
at once, while the write wordline was still closing, so zeros were written.
The same bench on the gate netlist showed ``ren`` pulsing as reset cleared
both enable latches, because the WE latch cleared one gate ahead of the EN
latch. Reset now clears the EN latch alone, and the data latches lost their
reset. Two ways to clear wdata later were tried first. A clear held off by
WEN_FAR still wrote zeros when reset fell 0.3 ns after the edge, before the
return had risen. A clear in the low phase, with CLK in its OR, failed the
latch's removal check at the rising edge by 24 ps at the slow corner. While
RST_N is low the address and data latches now take zeros through an AND gate
on each of A and D, in the low phase once both returns have fallen, as a
write would. The reset test now holds A, D, EN and WE unknown through reset.

Model lines stuck high
----------------------

The model first delayed each line with a plain delayed assignment and
different rise and fall delays. A pulse shorter than the difference let its
rise land after its fall, so ``ren`` and its return stayed high and the
controller's latches froze, which the controller bench counted as 646
failures on the gate netlist. Each line is now an inertial delay, in which
only the last change within the delay takes effect.

Access run stopped at tt, -40 C, 1.32 V
---------------------------------------

In ``make plots`` on 2026-12-25 the ``access`` bench at tt, -40 C, 1.32 V
stopped 105.8 ns into the run with "timestep too small" at an inner node of
the bench's clock buffer (a kit buf_4), 0.85 ns after a rising edge, in a
steady high phase. Copies of that deck were run by hand. With
``gmin=1e-15`` and ``abstol=1e-13`` it stopped at the same time point, and
with 1 Tohm from that node and from ``clk`` to ground it stopped there too.
With ``reltol=1e-4`` it ran through in 582 CPU seconds, and with a 1 pS shunt
on every node (``rshunt=1e12``) in 328 seconds, the cost of a normal run.
The two gave an access of 0.572 and 0.575 ns. A conductance that ngspice's
gmin does not add was missing somewhere in the circuit, most likely on a
node held only by channels that are off at -40 C, and the node that ngspice
names is only where the step failed. Which node it was is not known. The
access deck now sets ``rshunt=1e12``, and the curve has the point again.

Wordlines closed slowly
-----------------------

The decoder's close path was sized as untimed: a 0.7 um pull-up on the
enable line, a 0.3 um enable NMOS in the row gate and a 0.5 um PMOS in the
driver. At ss, 1.08 V the read wordline fell 0.80 ns after ``ren``, and the
precharge, which turned on with ``ren``, fought every open read port of a
column reading 1 for that time. The first resizing from the plan (enable
PMOS 3.0 um, row enable NMOS 1.0 um, driver PMOS 1.6 um) closed in 0.34 ns
on the ``decoder`` bench at ss but slowed the opening edge from 0.325 to
0.444 ns, because the enable line and the row gate's output carry the added
gates. A sweep of eight variants on the same bench settled on an enable input
of 5.0/4.0 um, a row enable NMOS of 0.8 um, a driver of 1.4/1.3 um and a
wordline NMOS of 2.4 um: 0.335 ns to open and 0.311 ns to close on the bench,
and 0.338 and 0.316 ns in the macro at ss. The precharge gate is now ``ren``
OR REN_FAR, so it turns on only once the replica wordline has closed, and
its ``ren`` NMOS is 1.2 um so that it still turns the precharge off ahead of
a faster opening wordline (26 ps of lead at ff).

Write wordline slow to close behind the and3_1
----------------------------------------------

With the new decoder the write enable input is 9 um of gate, and the and3_1
that synthesis put on ``wen`` took 177 ps to fall at ss (10 to 90%), against
73 ps for ``ren`` from its buf_8. The write wordline closed 0.376 ns after
``wen`` in ``macro_rw`` at ss, over the 0.35 ns row, although it closed
earlier after CLK than the read wordline. A skewed write enable input alone
(NMOS 1.5 um, PMOS 6.0 um) reached 0.349 ns and slowed the opening by
0.1 ns, in a copy of the deck run by hand. ``wen`` now leaves the controller
through a hand-placed and3_2.

Lost keeper not caught at fs in 2 us
------------------------------------

The keeper hold moved to a block-level deck. With the keeper removed from a
copy of the sense, Q flipped at 0.96 us at ff, 1.32 V, but at fs, 1.08 V the
bitline was still above the trip point when the 2 us hold ended and Q flipped
110 ns after ``ren`` fell. The old whole-macro deck held 2 us too and was not
run without the keeper. The hold is now 4 us, and the copy without the keeper
gives 16 errors at fs at both supplies.

Write data latches held twice
-----------------------------

The controller drew 125.2 uW of the macro's 285.0 uW at tt. A copy of the
``controller_power`` deck with one supply per group of cells, run by hand at
tt, gave 32.1 uW in the 16 data latches, 15.1 uW in their hold multiplexers
and 10.9 uW in the two buffers that drive the multiplexers' selects with
data_hold, which falls ahead of every write and rises again after it. The data
latches already hold through their gated clocks, so the multiplexers only
kept a latch's value against a dip of data_hold in the low phase, when every
wordline is closed. They are removed with their select buffers, which also
takes 200 transistors out of every whole-macro run.

With the multiplexers gone, the wordlines closing before the precharge turns
on and ``wen`` through its and3_2, power at tt was 211.3 uW (``power`` in
the CI run at commit 08a7cd8). A copy of that run's deck with the array, the
controller and the rest of the macro each on its own 1.2 V source, run by
hand on 2026-12-25, gave the same total and split it into 106.6 uW in the
controller, 101.1 uW in the periphery (decoder, precharge, sense and write
drivers) and 3.6 uW in the array. The array's supply feeds only the cells'
inverters and read buffers: the bitlines are charged by the precharge and
the write drivers, so their energy is the periphery's.

Measurements paying for idle threads
------------------------------------

In the CI run at commit 08a7cd8 the whole of ``.ci/run`` took 170.8 CPU
minutes, 0.8 over the budget, while its ngspice runs took about 163. Each
measurement after a run imports numpy, and OpenBLAS starts a thread for
every core at import: ``import numpy`` took 0.80 CPU-seconds on this 8-core
machine, 0.16 with one thread, and the sign-off runs a measurement for each
of its 500 bitcell samples, about 6.7 CPU minutes in all. The package now
sets one OpenBLAS and OpenMP thread unless the caller sets another number.
The next CI run, at commit a4a98f2, took 180.0 CPU minutes all the same:
its ngspice runs, on the same decks, took 171.0 minutes against 163.1, so a
whole run varies by about 5% here and a run near the limit can land either
side. The access deck now preloads its four words by initial conditions,
guarded by the same count of storage nodes off their rails as the power deck, so
it runs 9 cycles instead of 13, and the wordline-driver fault is judged on
the decoder's one run at ss (row read_wordline_open, at most the plan's
0.4 ns for that stage; the fault gives 0.781 ns) instead of 10 ``read_path``
runs. The CI run at commit 09aa33e took 165.2 CPU minutes.

Sense cell over its height
--------------------------

The plan gave the sense cell 4.23 by 7 um for its 20 devices. With one
finger a device, every arrangement tried under logic rules and the
keep-outs came to 8.4 to 9 um, because the 2.4 um output PMOS, the 1.6 um
latch stack and the 1 um keeper gate need their own rows. Seven microns
would have needed about five more fingers a cell, which is 80 more devices
in every whole-macro run. The cell is 8.55 um tall, with horizontal gates,
and extracts to its 20 devices (``signoff run signoff/dav8t_sense.toml``).

Precharge restore longer than the close budget
----------------------------------------------

The close path's budget gives the return and its gate about 0.25 ns, and
the first reading took that for the precharge's restore of a bitline.
Restore from REN_FAR falling to a bitline back at 90% of VDD takes 0.54 ns
at ss on the drawn block and 0.47 ns even on the schematic with no wire, so
it cannot meet 0.25 ns with the precharge devices as sized. The restore runs
beside the address latch and predecoder, which take about 0.6 ns of the low
phase after the return, and the precharge's own row holds it to 0.6 ns
(``precharge_restore`` in the precharge's configuration).

Decoder nets shorted in the first drawing
-----------------------------------------

LVS of the first decoder merged both enable lines with VDD: a Metal2 link
from the write-driver row's VDD rail to the array's tie rail crossed the
read-enable input's output. The link moved to the decoder's right edge,
where the next LVS showed every row PMOS cut off from the VDD pin, because
the moved link had no Via1 at the tie rail. The returns' wells were drawn
apart from the tie row's and failed NW.b1 and LU.a; they now run through
the tie row. Each was found by ``signoff run signoff/dav8t_decoder.toml``.

Replica wordlines too light
---------------------------

The first copies of a wordline's wire at the far-end returns were folded at
0.31 um and extracted at 20.2 fF for the whole read return node, against
23.05 fF for the real read wordline 15 with its run across the decoder. A
light copy lets the return fall early. The folds now run 0.25 um (read) and
0.28 um (write) from grounded lines, and the nodes extract at 24.6 and
23.3 fF against 23.05 and 23.77 fF.

Write driver's wells too narrow
-------------------------------

Lining the write driver's PMOS gates up with its NMOS gates needed a PMOS
row 2.97 um long, while a well kept 0.35 um from both sides of the 4.23 um
cell leaves 2.91 um. The PMOS row is 0.06 um shorter, with its last two
gates offset and rejoining the NMOS gates at their contact pads.

Repeated labels in the core
---------------------------

The 16 sense cells all carry a label Q, and a flattened extraction of the
core would give 16 nets one name. The core's assembly script copies each
port's label to the top cell at the block's own pin and drops the blocks'
labels in the core only, and LVS of the core matches.

Stray write wordline after the decoder was drawn
-------------------------------------------------

``macro_rw`` at ss on the extracted decoder read every bit right but failed
stray_wordline with 1092 mV: in a write of word 2 with A at its setup
limit, right after a read of word 3, write wordline 3 opened in full for
about 0.5 ns. The predecode lines extract at about 15 fF against the 3.8 fF
estimate, and A to the deselecting edge of a predecode line took 648 ps
against 493 ps on the schematic (a decoder deck run by hand at ss). The
write enable reaches the decoder about 0.15 ns before the read enable does,
so only the write wordlines were hit: no read wordline passed 23 mV. In the
same hand deck, the earliest ``wen`` edge after A that left the previous
row shut moved from 0.1 to 0.2 ns on the schematic to 0.3 to 0.35 ns on the
drawn decoder. The write enable's NMOS went from 2.0 to 0.5 um, which delays
the write wordline's opening by about 0.2 ns and moves that edge to 0 to
0.05 ns. The write wordline's close and the read path are unchanged.

Sign-off over its CPU budget again
----------------------------------

With every block of the core extracted, ``.ci/run`` took 177.3 CPU minutes
at commit 3d7b3f5 and 186.4 at 2a8b241, with the same circuits, against
the plan's 170. The extracted core holds 145 more MOS than its schematic
(fingers in the decoder and precharge) and its wire as capacitors, which
added 6 to 10 minutes to the five function runs, and the new configurations
of the blocks and the core add 4 to 5. Fingers were kept to the fewest that
each pitch allows, and the sense cell was drawn taller rather than fingered.
What remains to cut would drop a row, a corner or a sample, so the item
stands in ``signoff/pending`` (ci_time) with its figures.
