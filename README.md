# dav8t

dav8t is a 16-word by 16-bit SRAM macro on IHP SG13G2 for a microcontroller's
fast register and scratch store. It is built on the decoupled-read 8T bitcell:
a two-transistor read buffer pulls a single-ended read bitline, so a read never
disturbs the storage nodes and the read noise margin equals the hold margin.
It uses sg13_lv MOS only and runs from 1.08 to 1.32 V over -40 to 85 C.

```
            A[3:0] EN WE RST_N        D[15:0]
                 |                        |
 CLK ---->  dav8t_ctrl (SystemVerilog, kit cells)  <---- REN_FAR WEN_FAR
                 | addr[3:0] ren wen      | wdata[15:0]          ^
                 v                        v                      |
   +------------------+     +----------------------------+       |
   | dav8t_decoder    |-----| far ends of ren and wen    |-------+
   | NAND predecode,  |     | dav8t_write_driver  x16    |
   | NOR + RWL driver |     | WBL = wdata, WBLB = !wdata |
   | NOR + WWL driver |     +-------------+--------------+
   +--------+---------+                   | WBL WBLB
            | RWL[15:0]     +-------------v--------------+
            | WWL[15:0] --->| dav8t_array                |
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

RESULTS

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

The Python tests alone run with `make test`. While designing, one bench at one
corner runs with `signoff sim signoff/dav8t.toml BENCH --corner tt`.

The machine needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice, Yosys,
Icarus Verilog, `signoff`, and Python 3 with the packages in
`requirements.txt` (numpy, scipy, pytest, matplotlib). `.ci/run` installs the
Python packages and any missing Debian tools, then runs `make all` and
`make check`.

## CPU time

CPUTIME

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a block, and the macro top; the column and array are typed out by `spice/gen_array.py` |
| bench/ | plain ngspice decks, one a bench |
| rtl/ | the controller in SystemVerilog |
| tb/ | the controller's reset test |
| dav8t/ | Python measurement code run after the decks, the stimulus writer and the gate netlist converter |
| tests/ | pytest tests, with the project's own inputs in tests/cases/ |
| flow/ | the controller's synthesis script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design notes and design review |
