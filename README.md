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
        ren --> dav8t_precharge --------->| RBL[15:0]
                                          v
        ren --> dav8t_sense x16 (skewed inverter, keeper, transparent latch, buffer) --> Q[15:0]
```

The port list, timing and the changes from the subthreshold original are in
[doc/datasheet.rst](doc/datasheet.rst). Design failures and their fixes are in
[doc/design_notes.rst](doc/design_notes.rst), and the design review with the
run that covers each finding in [doc/design_review.rst](doc/design_review.rst).

## Results

The figures are from `.ci/run` on a clean clone of commit 6195f44 on
2026-12-24 (`signoff run` of both configurations). Every bench that holds the
array simulates the drawn array, extracted with its capacitance (no wire
resistance), with each column's neighbours; the periphery and controller are
simulated from their schematics and synthesised netlist with estimated wire
loads between blocks. Mismatch rows are mean minus 3 sigma of 50 samples a
corner, here computed from the runs' own figures.

| Row | Specification | dav8t | Run (bench, corner, netlist) |
|---|---|---|---|
| function_typical | at least 512 bits right | 512 | macro_rw, tt, extracted array |
| function_corners | at least 512 bits right | 512 at each corner | macro_rw, every corner, extracted array |
| read_access | at most 3 ns | 1.238 ns | access, ss 1.08 V -40 C, extracted array (1.200 ns at 85 C) |
| access_typical (stretch) | at most 2 ns | 0.745 ns | access, tt, extracted array |
| read_snm | at least 150 mV | 371 mV | bitcell, ff 1.08 V, schematic cell with mismatch |
| write_margin | at least 100 mV | 203 mV | bitcell, sf 1.08 V, schematic cell with mismatch, smaller side |
| hold_snm_standby (stretch) | at least 0 mV | 240 mV | bitcell, fs 0.7 V, schematic cell with mismatch |
| read_current_ratio | at least 30 | 7288 | ion_ioff, ff 85 C 1.08 V, schematic column |
| standby_leakage | at most 1.5 nA a bit | 1.104 nA | standby, ff 1.2 V 27 C, extracted array with the controller's gates |
| average_power | at most 300 uW | 267.9 uW | power, tt 1.2 V 27 C, extracted array with the controller's gates |
| controller_reset | no unknown output | 0 | controller (Icarus reset test of the RTL) |
| controller_bench | no failed check | not measured | the bench is built; its figures come with the next CI run |
| controller_slack, controller_route | slack at least 0, no violation | 0.050 ns, 0 | controller_flow, slow and fast Liberty with 5% derate, routed controller (`signoff sim` at tt on branch flow, not yet in a whole CI run) |
| model_access (stretch) | no limit | 0.728 ns (model) | model, tt, parameters from block runs with the extracted array; from `signoff sim` at commit 324946f, not yet from a whole CI run (1.209 ns at ss) |
| read_access_mismatch (own row) | at most 1.15 ns | 0.845 ns | read_path, ss at -40 and 85 C, extracted array, 10 samples |
| keeper_hold (own row) | no read-0 error | 0 | keeper_hold, ff and fs at 1.08 and 1.32 V, 85 C, extracted array |
| stray_wordline (own row) | at most 100 mV | 68.3 mV | edge_race, ff, extracted array (worst corner) |
| edge_race_data (own row) | 144 of 144 bits | 144 at each corner | edge_race, every corner, extracted array |
| write_data_lead (own row) | at least 0.2 ns | 0.514 ns | edge_race, ss, extracted array (worst corner) |
| write_passing_cells (own row) | no cell | 0 at each corner | edge_race, every corner, extracted array |
| read0_margin (own row) | at least 100 mV | 461 mV | access, sf 1.08 V -40 C, extracted array |
| rbl_fall (array's row) | at most 0.25 ns | 0.217 ns | array_rbl, ss 1.08 V -40 C, extracted array (0.130 at tt, 0.094 at ff) |

Apart from controller_slack and controller_route, the rows above were run with
the synthesised controller netlist. The transistor runs now take the
controller's routed netlist from the stock OpenROAD flow, which adds a clock
tree and a hold delay cell behind every A, D, EN, WE and RST_N pin (design
notes, "Controller through the stock flow"). With it, `signoff sim` on branch
flow gave 144 of 144 bits in `edge_race` at tt, ss, ff and fs, stray wordlines
of 45.0, 35.3, 67.3 and 37.9 mV, data leads of 0.284, 0.351, 0.334 and 0.295
ns and no passing cell. `access` at tt gave 0.855 ns, with CLK to `ren` 0.370
ns, and `standby` at ff, 1.2 V, 27 C gave 1.377 nA a bit against 1.104 before.
`power` at tt gave 324.1 uW against 267.9 before, over the limit of 300 uW, so
average_power is on the pending list. The other benches and corners have not
been run again with it.

The drawn array passes the kit's DRC with no error and matches its schematic
in LVS (`signoff run signoff/dav8t_array.toml`, SIGNOFF PASS), and the
project's rule script finds no LU.b or wide-metal violation (`make rules`).
The bitcell is 4.23 by 1.18 um (4.99 um2); the array with a tie row at top
and bottom is 68.44 by 21.88 um, 1497.5 um2, or 5.85 um2 a bit. The layout is
in [doc/bitcell_layout.png](doc/bitcell_layout.png) and
[doc/array_layout.png](doc/array_layout.png), drawn by `make doc-layout`.

The butterfly curves of one cell and a read of word 15 after word 0 are in
[doc/butterfly.png](doc/butterfly.png) and
[doc/read_access.png](doc/read_access.png). Both were drawn by
`python3 -m dav8t.plots` from the sign-off run at commit c3b6d01, on the
schematic array, and have not been drawn again from the extracted array.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help` describes it). It runs every bench of
`signoff/dav8t.toml` at the specification's corners and mismatch samples and
holds each figure to the specification's limits, which are kept in the locked
file `signoff/dav8t.limits.toml`. Its last line is the verdict. Only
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
stimuli and draws the array into `build/layout/dav8t_array.gds`. On a fresh
clone of the flow's first version it took 77 s of wall time and 117 s of CPU
time on 3 cores, nearly all of it in the flow. `make check` runs the Python
tests, the project's own rule script on the drawn array, and the whole sign-off of the
array's configuration and then of the macro. The Python tests alone run with
`make test`. While designing, one bench at one corner runs with
`signoff sim signoff/dav8t.toml BENCH --corner tt`.

Longer runs outside CI are make targets whose results are recorded in the
docs, failures too:

- `make crossings`: each block's shortest bench at the crossings of the
  specification's ranges (doc/crossings.rst);
- `make clock-sweep`: random reads and writes with each clock phase shortened
  at ss, -40 C and at tt (the datasheet's clock table);
- `make plots`: the runs behind the datasheet's curves, and the curves;
- `make model-params` and `make model-records`: the model's parameters at tt
  for the controller bench, and its long random and March records
  (doc/model_records.rst).

The machine needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Yosys,
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Icarus Verilog, KLayout's Python module (in `$PYTHON_EXE` or from
`requirements.txt`), `signoff`, and Python 3. `.ci/run` installs any missing
Debian tools and then runs the same two commands.

## CPU time

The whole of `.ci/run` on a clean clone of commit 6195f44 with an empty HOME
took 41.1 minutes of wall time and 305.6 minutes of user CPU time on 8 cores
on 2026-12-24, and ended SIGNOFF PASS for the array and SIGNOFF OPEN for the
macro, with nothing failing outside `signoff/pending`. This is over the
plan's 200 core-minutes and CI's aim of 30 minutes: with the extracted array
each `macro_rw` run took over 26 CPU minutes (18 on the schematic), and
`read_path` adds 20 mismatch runs of about 1 minute. On a 2-core machine the
run would not end inside CI's 120 minutes. The CPU time of each bench at tt
was not measured again one bench at a time in this session; the table of the
first landing (schematic array) no longer holds and is removed.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the macro top; the column and array are typed out by `spice/gen_array.py` |
| bench/ | plain ngspice decks, one a bench |
| rtl/ | the controller in SystemVerilog |
| model/ | the real-number model of the macro, and its parameters at tt copied from the model bench |
| tb/ | the controller's reset test and its self-checking bench around the model |
| dav8t/ | Python product code: measurements run after the decks, the model's parameter extraction, the stimulus writer, the SPEF annotation, the clock-sweep table and the plots |
| tests/ | pytest tests, with the project's own inputs in tests/cases/ and the planted faults in tests/cases/faults/ |
| layout/ | the script that draws the array, and the project's rule script for LU.b and wide-metal spacing |
| flow/ | the controller's configuration for the stock OpenROAD flow, its constraints, hooks and timing script, the script that writes its routed netlist, and its own synthesis for the gate-level reset test |
| signoff/ | the macro's configuration, the array's analog configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes, design review, crossings, model records and the curves |
