# dav8t

dav8t is a 16-word by 16-bit SRAM macro on IHP SG13G2 for a microcontroller's
fast register and scratch store. It is built on the decoupled-read 8T bitcell:
a two-transistor read buffer pulls a single-ended read bitline, so a read never
disturbs the storage nodes and the read noise margin equals the hold margin.
It uses sg13_lv MOS only and runs from 1.08 to 1.32 V over -40 to 85 C.

```
            A[3:0] EN WE RST_N        D[15:0]
                 |                        |
 CLK ---->  dav8t_ctrl (SystemVerilog, routed on kit cells)  <---- REN_FAR WEN_FAR
                 | addr[3:0] ren wen      | wdata[15:0]                    ^
                 v                        v                                |
   +------------------+     +----------------------------+                 |
   | dav8t_decoder    |-----| far ends of ren and wen    |-----------------+
   | NAND predecode,  |     | dav8t_write_driver  x16    |
   | NOR + RWL driver |     | WBL = wdata, WBLB = !wdata |
   | NOR + WWL driver |     +-------------+--------------+
   +--------+---------+                   | WBL WBLB
            | RWL[15:0]     +-------------v--------------+
            | WWL[15:0] --->| dav8t_array (drawn)        |
            +-------------->| 16 columns of dav8t_bitcell|
                            +-------------+--------------+
  ren, REN_FAR --> dav8t_precharge ---->| RBL[15:0]
                                          v
        ren --> dav8t_sense x16 (skewed inverter, keeper, transparent latch, buffer) --> Q[15:0]
```

The port list, timing and the changes from the subthreshold original are in
[doc/datasheet.rst](doc/datasheet.rst). Design failures and their fixes are in
[doc/design_notes.rst](doc/design_notes.rst), and the design review with the
run that covers each finding in [doc/design_review.rst](doc/design_review.rst).

## Results

The figures are from `.ci/run` on a clean clone of commit 2a8b241 with an
empty HOME on 2026-12-25 (`signoff run` of every configuration). Every
configuration ended with SIGNOFF PASS, every row was met, and all six
planted faults were caught. The run before it, at 3d7b3f5 with the same
circuits, gave every figure the same. The core (array, decoder, precharge, sense and
write drivers) is drawn, and every bench simulates each of its blocks
extracted with its capacitance (no wire resistance). In the table,
"extracted core" means all five blocks extracted. The controller is simulated from its routed
netlist with the routed wire capacitance, and the wires between the
controller and the core carry estimates. Mismatch rows are mean minus 3
sigma of 50 samples a corner, and read_access_mismatch the slowest of 10
samples. The open items in `signoff/pending` are the plan's aim of a 333 MHz
50% clock, the core's supply straps, a run of read access with the inputs
at their setup limits (design review, A1), the specification's two variants,
which come later, and the CPU budget, which the run missed at 186.4 CPU
minutes (CPU time, below).

| Row | Specification | dav8t | Run (bench, corner, source) |
|---|---|---|---|
| function_typical, function_corners | at least 512 bits right | 512 at each corner | macro_rw, extracted core |
| read_access | at most 3 ns | 1.249 ns | access, ss 1.08 V -40 C, extracted core, inputs settled early (1.217 ns at 85 C) |
| access_typical (stretch) | at most 2 ns | 0.744 ns | access, tt, extracted core |
| read_snm | at least 150 mV | 371 mV | bitcell, ff 1.08 V, schematic cell with mismatch |
| write_margin | at least 100 mV | 203 mV | bitcell, sf 1.08 V, schematic cell with mismatch, smaller side |
| hold_snm_standby (stretch) | at least 0 mV | 240 mV | bitcell, fs 0.7 V, schematic cell with mismatch |
| read_current_ratio | at least 30 | 7288 | ion_ioff, ff 85 C 1.08 V, schematic column |
| standby_leakage | at most 1.5 nA a bit | 1.151 nA | standby, ff 1.2 V 27 C, extracted core and routed controller |
| average_power | at most 300 uW | 221.6 uW | power, tt, extracted core and routed controller |
| model_access (stretch) | no limit | 0.732 ns | model, tt, the model with parameters from block runs |
| model_access_error (goal) | at most 15% | 1.6% | the model against access at tt |
| controller_bench | no failed check | 0 | controller, RTL and gate netlist around the model |
| controller_reset | no unknown output | 0 | controller, reset tests and bench, RTL and gate netlist |
| controller_slack | at least 0 ns | 0.118 ns | controller_flow, slow and fast Liberty with 5% derate, routed |
| controller_route | no violation | 0 | controller_flow, routed |
| keeper_hold (own row) | no read-0 error | 0 | keeper_hold, ff and fs at 1.08 and 1.32 V, 85 C, extracted core, ren held 4 us |
| stray_wordline (own row) | at most 100 mV | 70.4 mV | macro_rw, ff, extracted core (37.8 mV at ss, judged at every corner) |
| edge_race_data (own row) | 256 of 256 bits | 256 at each corner | macro_rw, the edge-timed reads, extracted core |
| write_data_lead (own row) | at least 0.2 ns | 0.567 ns | macro_rw, fs, extracted core (judged at every corner) |
| write_passing_cells (own row) | no cell | 0 at each corner | macro_rw, extracted core |
| read_wordline_close (own row) | at most 0.35 ns | 0.310 ns | macro_rw, ss, extracted core (0.131 ns at ff) |
| write_wordline_close (own row) | at most 0.35 ns | 0.316 ns | macro_rw, ss, extracted core (0.135 ns at ff) |
| precharge_open_order (own row) | at least 0 ns | 0.018 ns | macro_rw, ff, extracted core (judged at every corner) |
| precharge_close_order (own row) | at least 0 ns | 0.157 ns | macro_rw, ff, extracted core (judged at every corner) |
| read0_margin (own row) | at least 100 mV | 447 mV | macro_rw, sf 1.08 V -40 C, extracted core |
| read_wordline_open (own row) | at most 0.4 ns | 0.331 ns | decoder, ss 1.08 V -40 C, extracted decoder and array |
| read_access_mismatch (own row) | at most 1.15 ns | 0.905 ns | read_path, ss -40 C, extracted core, 10 samples |
| standby_controller (own row) | at most 0.5 nA a bit | 0.384 nA | standby_controller, ff 1.2 V 27 C, routed controller |
| rbl_fall (array's row) | at most 0.25 ns | 0.218 ns | array_rbl, ss 1.08 V -40 C, extracted array |
| rwl_rise (decoder's row) | at most 0.4 ns | 0.337 ns | decoder_wordline, ss, extracted decoder, copied wordline loads |
| far_after_rwl (decoder's row) | at least 0 ns | 0.077 ns | decoder_wordline, ff, extracted decoder (0.180 ns at ss) |
| precharge_restore (precharge's row) | at most 0.6 ns | 0.541 ns | precharge_restore, ss, extracted precharge |
| precharge_release (precharge's row) | at most 0.2 ns | 0.168 ns | precharge_restore, ss, extracted precharge |
| sense_trip_to_q (sense's row) | at most 0.3 ns | 0.275 ns | sense_trip, ss, extracted sense cell |
| wbl_fall (write driver's row) | at most 0.35 ns | 0.316 ns | write_driver_fall, ss, extracted write driver |
| core_read (core's row) | at most 0.95 ns | 0.853 ns | core_read, ss -40 C, the whole core extracted as one |

Beyond the rows: Q holds for at least 0.338 ns after a read's rising edge at
ff (`macro_rw` in the CI run). Two figures come from runs made before the
periphery was drawn and were not run again: the fastest 50% clock of
286 MHz at ss, 1.08 V, -40 C and 400 MHz at tt (`make clock-sweep` at the
circuits of commit c67054f), and the power at tt split into 106.6 uW in the
controller, 101.1 uW in the periphery and 3.6 uW in the array (a copy of the
power run with one supply a part, run by hand at the circuits of commit
08a7cd8, when the total was 211.3 uW; datasheet, Power).

The core is 98.57 by 38.43 um, 3788 um2, or 14.80 um2 a bit, against the
plan's 3,200 um2 and 12.5 um2 a bit (18% over), as the core's assembly
script prints it in `make layout`. The decoder covers the core's height at
30.51 um wide (the plan: 30 by 22 um), and the sense cell is 8.55 um tall
(the plan: 7 um); the datasheet's Area section has every block's box. Each
drawn block and the whole core pass the kit's DRC with no error and match
their schematics in LVS (`signoff run` of each block's configuration and of
`signoff/dav8t_core.toml`, SIGNOFF PASS), and the project's rule script
finds no LU.b or wide-metal violation in any of them (`make rules`). The
bitcell is 4.23 by 1.18 um (4.99 um2), and the array with a tie row at top
and bottom is 68.44 by 21.88 um, 5.85 um2 a bit. The floorplan and the pins
between blocks are in doc/floorplan.rst. The datasheet (doc/datasheet.rst)
has the timing, the access stages at each corner, the model and the curves.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help` describes it). It runs every bench of
`signoff/dav8t.toml` at the specification's corners and mismatch samples and
holds each figure to the specification's limits, which are kept in the locked
file `signoff/dav8t.limits.toml`. Each drawn block and the core have their own
configuration of kind analog (`signoff/dav8t_BLOCK.toml`) with DRC, LVS and
their own rows. The last line of every `signoff run` is its verdict. Only
`SIGNOFF PASS` on that line is signed off. `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`, the one list of open items, which
CI prints.

## Use

Set up and build everything from source (controller netlist, array netlists,
bench stimuli), then run the tests and the whole sign-off:

```
make all
make check
```

`make all` installs the Python packages of `requirements.txt` (numpy, scipy,
pytest, matplotlib and klayout), types out the array netlists, runs the
controller through the stock OpenROAD flow and writes its routed netlist,
adds the routed wire capacitance from the flow's SPEF, writes the bench
stimuli, and draws every block of the core and the core itself into
`build/layout/` (`make layout`, which prints each block's box against the
plan). On a fresh clone of the flow's first version it took 77 s of wall
time and 117 s of CPU time on 3 cores, nearly all of it in the flow.
`make check` runs the Python tests, the project's own rule script on every
drawn block and the core, and the whole sign-off of each block's
configuration, then of the core's, then of the macro. The Python tests alone run with
`make test`. While designing, one bench at one corner runs with
`signoff sim signoff/dav8t.toml BENCH --corner tt`.

Longer runs outside CI are make targets whose results are recorded in the
docs, failures too:

- `make crossings`: each block's shortest bench at the crossings of the
  specification's ranges (doc/crossings.rst);
- `make clock-sweep`: random reads and writes with each clock phase shortened
  at ss, -40 C and at tt (the datasheet's clock table);
- `make plots`: the runs behind the datasheet's curves, and the curves;
- `signoff sim signoff/dav8t.toml reset_write --corner ss`: reset falling
  around and during a write (the datasheet's reset section);
- `make model-params` and `make model-records`: the model's parameters at tt
  for the controller bench, and its long random and March records
  (doc/model_records.rst).

The machine needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, KLayout's Python module (in `$PYTHON_EXE` or from
`requirements.txt`), `signoff`, and Python 3. `.ci/run` installs any missing
Debian tools and then runs the same two commands.

## CPU time

The whole of `.ci/run` on a clean clone of commit 2a8b241 with an empty HOME
took 29.8 minutes of wall time and 186.4 minutes of CPU time (user 184.6 and
system 1.8, from `/usr/bin/time -v`) on 8 cores on 2026-12-25, with nothing
else running on the machine. The run before it, at 3d7b3f5 with the same
circuits and benches, took 177.3, and the last, at ade15ce with documents
and comments only changed, took 184.6 and 28.9 minutes of wall time with
every figure the same. All three are over the plan's 170 CPU minutes, so
the CPU item stands in `signoff/pending` (ci_time), and all three are
within CI's 30 minutes of wall time, the run at 2a8b241 by 0.2 minutes.
The run at 0ec0a17, whose change was to the datasheet and README alone,
took 195.4 CPU minutes (user 193.3, system 2.1) and 31.1 minutes of wall
time, over both, with every figure the same. Drawing and
extracting the core added about 6 to 10 minutes to the five function runs,
1 to 2 to `power`, 0.5 to 1 to `standby` and 4 to 5 in the new
configurations of the blocks and the core, of which `core_read` at three
corners takes 3.6 to 4.2. It was not run on a 2-core machine; there the same
work is at least 93 minutes, inside CI's 120 if the runs keep both cores
busy, since the longest run, `macro_rw` at ss, takes 24.6 minutes alone.

Each run of `.ci/run`, on a clean clone with an empty HOME and nothing else
running:

| Commit | Change | Wall minutes | CPU minutes |
|---|---|---|---|
| b059c9f | the sign-off as first built | 46.8 | 304.5 |
| 5efa68d | the same circuits and benches | 44.0 | 286.3 |
| b430841 | the design review's benches (figure from the issue that asked for this work) | 43.4 | 270.3 |
| 08a7cd8 | edge cases in the function run, keeper hold on a block-level deck, read_path at ss, -40 C alone, power preloaded, project rows at the corners where they bind | 28.5 | 170.8 |
| a4a98f2 | the measurements keep one OpenBLAS thread | 29.8 | 180.0 |
| 09aa33e | access preloaded, the wordline-driver fault judged on the decoder's run | 26.1 | 165.2 |
| 15ef98f | documents only, the code of 09aa33e | 26.6 | 168.2 |
| 3d7b3f5 | the core drawn, every block extracted in every bench, five new configurations | 28.1 | 177.3 |
| 2a8b241 | the same circuits and benches, the wordline-driver fault judged by LVS | 29.8 | 186.4 |
| ade15ce | documents and comments only, the code of 2a8b241 | 28.9 | 184.6 |
| 0ec0a17 | the datasheet's access condition, documents only, the code of 2a8b241 | 31.1 | 195.4 |

The runs of a4a98f2 and 08a7cd8 had the same decks, yet the ngspice runs
took 171.0 minutes in the first and 163.1 in the second, so a whole CI run
varies by about 5% on this machine. 165.2 is about 3% under the limit, and
the last run, at 15ef98f, took 168.2, 1% under it, and gave every figure of
both configurations the same as the run at 09aa33e.

The time of each run, from its deck being written to its log's last line, in
the CI run at 2a8b241 with up to 8 runs at once:

| Bench | Runs | Minutes, all runs | Longest run |
|---|---|---|---|
| macro_rw | 5 | 118.5 | 24.6 |
| power | 1 | 12.4 | 12.4 |
| access | 3 | 11.6 | 4.0 |
| read_path | 10 | 7.4 | 0.8 |
| standby | 1 | 7.3 | 7.3 |
| keeper_hold | 4 | 6.3 | 1.8 |
| core_read (core's configuration) | 3 | 4.2 | 1.5 |
| array_rbl (array's configuration) | 3 | 3.0 | 1.1 |
| bitcell | 500 | 3.0 | under 0.1 |
| decoder | 1 | 1.2 | 1.2 |
| decoder_wordline, precharge_restore, sense_trip, write_driver_fall (blocks' configurations) | 12 | 0.8 | 0.1 |
| standby_controller, ion_ioff, the read-gate fault | 5 | 0.1 | 0.1 |

These add to 175.8 minutes. The rest, about 11 minutes, is the controller's
flow (in `make all` and again in `controller_flow`), the layouts, their DRC,
LVS and extraction in every configuration, the model bench's three short
decks and Icarus, the controller benches, the tests and the measurements
after each run. The `macro_rw` deck of that run holds 3,989 MOS devices:
3,065 in the extracted core (2,048 of them in the array, 545 in the decoder
against its schematic's 402), 774 in the routed controller's kit cells and
150 in the bench's buffers, loads and trip-point sense.

The function run at five corners is the specification's own and takes two
thirds of the total. Its cost is per edge: in an earlier test on its first
160 ns at tt a step of at most 1 ns instead of 250 ps saved 9%, trtol=10
10% and the trapezoidal method 6%. The whole run at ss and ff with the 1 ns
step, run by hand beside four other runs, gave every figure within 0.5% in
22.5 and 19.7 minutes, against 22.5 and 19.9 in the CI run at 08a7cd8 beside
seven, and `power` with it took 10.9 minutes beside at most one other run
against 10.7 to 11.0 in the three CI runs, so no step change was taken.

## Planted faults

Each is a patch in tests/cases/faults/ that signoff applies to a copy of the
project. Its first lines say that it is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| read_gate_on_qb | the bitcell's read buffer gated by qb instead of q | read_current_ratio (ion_ioff) |
| wordline_driver_narrow | each wordline driver's PMOS at 0.32 um for 3.20 um in the decoder's schematic, a slipped decimal point | LVS, in the decoder's configuration |
| data_latch_ignores_returns | the controller's data latches ignore the far-end returns | controller_bench |
| one_tie_row | the array's tie row drawn at the bottom only | the project's rule script (LU.b), in the array's configuration |
| read_access_long | the bitcell schematic's read access device at l=1.3 um | LVS, in the array's configuration |
| keeper_minimum_length | the sense keeper's long PMOS drawn at 0.13 um for 1.00 um | LVS, in the sense cell's configuration |

read_access_long is also a listed miss at the macro level. It moved the
model's access at tt from 0.728 to 0.929 ns in a run by hand on an earlier
controller netlist, while every row of the macro, which simulates the drawn
array, stays where it was. Only the goal on the model's agreement moves, and
signoff takes no goal as a fault's catch. The wordline-driver fault, on the
schematic before the decoder was drawn, opened the read wordline 0.781 ns
after `ren` at ss, against 0.335 ns and the plan's 0.4 ns budget for that
stage (a `signoff sim` run of the decoder bench on a patched copy on
2026-12-25). Every bench now simulates the drawn decoder, so the same slip
in the schematic alone no longer moves a row and is caught by LVS; it
would move read_wordline_open only if it were drawn as well.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the macro top; the column and array are typed out by `spice/gen_array.py` |
| bench/ | plain ngspice decks, one a bench |
| rtl/ | the controller in SystemVerilog |
| model/ | the real-number model of the macro, and its parameters at tt copied from the model bench |
| tb/ | the controller's reset test and its self-checking bench around the model |
| dav8t/ | Python product code: measurements run after the decks (the function run's figures in `dav8t.function`), the model's parameter extraction, the stimulus writer, the SPEF annotation, the clock-sweep table and the plots |
| tests/ | pytest tests, with the project's own inputs in tests/cases/ and the planted faults in tests/cases/faults/ |
| layout/ | one script a drawn block (array, decoder, precharge, sense, write driver), the core's assembly script, the shared layers, rules and floorplan, and the project's rule script for LU.b and wide-metal spacing |
| flow/ | the controller's configuration for the stock OpenROAD flow, its constraints, hooks and timing script, the script that writes its routed netlist, and its own synthesis for the gate-level reset test |
| signoff/ | the macro's configuration, an analog configuration for each drawn block and for the core, the locked limits and the pending list |
| doc/ | datasheet, core floorplan, design notes, design review, crossings, model records, the curves and the layout pictures |
