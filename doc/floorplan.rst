Core floorplan
=============

The core (``dav8t_core``) is the array with its periphery, without the
controller. Every block abuts its neighbours, so no signal wire runs between
blocks inside the core. Coordinates are in um, with the origin at the lower
left corner of row 0 of column 0 of the array. The layout modules under
``layout/`` hold every number below once.

.. list-table::
   :header-rows: 1

   * - Block
     - Box (x, y)
     - Pitch and orientation
   * - ``dav8t_write_driver``, 16 cells
     - 0 to 67.68, -6.5 to -1.5
     - 4.23 by 5 um a column, odd columns mirrored like the array's
   * - ``dav8t_array``
     - -0.38 to 68.06, -1.5 to 20.38
     - 4.23 by 1.18 um a bit
   * - ``dav8t_precharge``, one block
     - 0 to 67.68, 20.38 to 23.38
     - one PMOS a column, with its enable gate in the first column slots
       next to the decoder (x = 0.35 to 9.95)
   * - ``dav8t_sense``, 16 cells
     - 0 to 67.68, 23.38 to 31.93
     - 4.23 by 8.55 um a column, every cell in one orientation
   * - ``dav8t_decoder``
     - left of x = -0.38 beside the array and left of x = 0 beside the
       other rows, over the core's whole height (-6.5 to 31.93)
     - 1.18 um a row, two wordline drivers a row

Signals meet at the edges as follows.

.. list-table::
   :header-rows: 1

   * - Edge
     - Nets and layer
   * - decoder to array, x = -0.38
     - RWL0 to RWL15 on Metal3, WWL0 to WWL15 on the array's Metal3 stubs
   * - decoder to precharge and sense rows, x = 0
     - REN and REN_FAR to the precharge, REN to the sense row, each on
       Metal3 at the height that ``layout/floorplan.py`` gives
   * - write drivers to array, y = -1.5
     - WBL and WBLB of every column on Metal2
   * - array to precharge, y = 20.38
     - RBL of every column on Metal2
   * - precharge to sense, y = 23.38
     - RBL of every column on Metal2, at one x in every column's slot: the
       precharge moves the read bitline of each odd (mirrored) column over
       to the even columns' place, so that every sense cell is drawn in one
       orientation and its skewed inverter and keeper match column to
       column
   * - core's left edge
     - A0 to A3, REN, WEN, REN_FAR, WEN_FAR, VDD, VSS
   * - core's bottom edge
     - WD0 to WD15 on Metal2
   * - core's top edge
     - Q0 to Q15 on Metal2

Every row block carries Metal1 rails for VDD and VSS across its whole width.
The decoder carries a vertical supply pair that meets each rail at its left
end, and the array's tie rails, which are extended to x = -0.38. Near an
edge that faces another block, a block keeps every shape at least 0.3 um
inside its box (NWell 0.35 um, so that two wells across an edge keep
NW.b's 0.62 um), except the pins and rails named above, so that any two
blocks may abut without a spacing error. Every block carries its own
substrate and well ties.

Supply enters the rails at the decoder only. The extraction is of
capacitance alone, so no run sees the drop along a rail. By hand, at
about 0.13 ohm a square, a 68 um Metal1 rail 0.3 um wide is about 30 ohm, and 16 output buffers switching
together draw about 3 mA, so the far column's rail moves by about 45 mV for
about 0.1 ns. The straps on Metal5 that join every rail from above come
with the macro's layout, where the supply pins and ring are drawn, and
``signoff/pending`` lists them until then.

The address inputs, the predecoders and both enable inputs sit in the
decoder's lower part, beside the write drivers. The enable lines run up
through the 16 rows to the far-end returns in the upper part, beside the
precharge, where REN_FAR feeds the precharge's enable gate. ``ren`` runs from
its pin up the decoder to the precharge and the sense row.

Each return drives a copy of a wordline's gates and a copy of its wire. The
wire copy is drawn on the wordline's own metal (Metal3 for the read
wordline, Metal4 for the write wordline) at its length (67.7 um), folded in
the decoder's upper part over grounded lines, in place of the 9.6 fF that
the schematic carried. A fold couples mostly to itself, so the copy's
extracted capacitance is matched to the array's extracted wordline within
10% rather than taken from its length alone; a copy that is too light lets
the return fall early, which is the failing direction. The decoder's column wires and the precharge's gate line
are drawn too, so their estimated capacitors leave the schematics. The
wires between the controller and the core are not drawn yet and keep their
estimates in the macro's top. ``ren`` keeps its 12 fF, although its run
through the core is now drawn, because the controller's ``ren`` driver may
sit anywhere in its outline until it is routed. Each write-data line gets
the length it will have along the write-driver row, 30 um plus 4.23 um a
column at 0.12 fF/um (3.6 fF for column 0 to 11.2 fF for column 15).

The precharge's enable gate drives 16 precharge gates and the 68 um gate
line (about 30 fF). It is spread over as many column slots next to the
decoder as it needs. Read bitlines above the array are no longer shielded
by the write bitlines, so each sense cell keeps a supply line between its
read bitline and its switching nodes and its neighbour's.

The core's box is the decoder's width plus 68.44 um by 38.43 um. The plan's
core budget of 3,200 um2 is the sum of its blocks' own budgets and leaves
out the two corners beside the decoder, which hold the address inputs,
predecoders and returns here. The write-data bus beside the write-driver row
belongs to the macro and is in no block's budget.

Two blocks came out larger than the plan's budgets:

- The sense cell is 8.55 um tall against 7 um. Its 20 devices did not fit
  7 um under logic rules with one finger each, and every extra finger would
  be one more device in every whole-macro run.
- The decoder is 30.5 um wide against 30 um. Each wordline driver is one row
  of 1.18 um with its devices' widths along the row, and the predecode bus
  runs between the read and write drivers.

The sizes that ``make layout`` prints are in the README and the datasheet.
