Model and its records
=====================

The real-number model (``model/dav8t.sv``) wraps the controller ``dav8t_ctrl``
by name, so it runs with the controller's RTL or with its gate netlist and the
kit's Verilog. Around it the model carries the decoder, array, precharge and
sense as delays and one equation. A read bitline falls from VDD to the sense
trip point in C(RBL) (VDD - V_trip) / I_read, where C(RBL) is the devices'
capacitance plus the column's wire capacitance from the extracted array. Q is
unknown from a read's rising edge until the bit is valid, as on the
transistors. Energy adds up per clock edge, read and write, plus the standby
current over time, and the model exposes it as ``energy_pj``.

The parameters come from three short decks that the ``model`` bench runs at
the corner that signoff sets (``python3 -m dav8t.model bench``):

- ``bench/model_ctrl.sp``: the controller netlist with every block input that
  it drives, for the clock to ``ren`` and ``wen`` delays, the far-end returns
  and the controller's energy and standby current;
- ``bench/model_array.sp``: the decoder, the extracted array, precharge, senses
  and write drivers, for the wordline delays and the energy and standby
  current of everything but the controller;
- ``bench/model_column.sp``: a column of schematic cells with one sense, for
  the read current (plateaus of a forced bitline), the devices' bitline
  capacitance (a falling and a rising ramp), the trip point (a DC sweep) and
  the sense delays.

The bench then runs the model in Icarus on the access bench's sequence and
prints the slowest read, from the clock edge to the last Q bit settling in the
model's own simulation.

Agreement with the transistors
------------------------------

Model figures are from the ``model`` bench at tt in the CI run of commit
1bcaefb and at ss from ``signoff sim signoff/dav8t.toml model --corner ss`` at
the same circuits. Transistor figures are the ``access`` bench on the
extracted array in the same CI run.

.. list-table::
   :header-rows: 1

   * - Stage
     - Model tt
     - Transistors tt
     - Model ss
     - Transistors ss
   * - CLK to ``ren``
     - 0.240 ns
     - 0.240 ns
     - 0.389 ns
     - 0.388 ns
   * - ``ren`` to RWL
     - 0.209 ns
     - 0.210 ns
     - 0.330 ns
     - 0.336 ns
   * - RWL to the trip point
     - 0.117 ns
     - 0.140 ns
     - 0.197 ns
     - 0.245 ns
   * - Trip point to Q
     - 0.142 ns
     - 0.133 ns
     - 0.258 ns
     - 0.235 ns
   * - Read access
     - 0.708 ns
     - 0.724 ns
     - 1.174 ns
     - 1.204 ns

The model reads 2.2% fast at tt (the goal model_access_error, limit 15%) and
2.5% fast at ss. The bitline stage carries most of the error, because the
equation starts the full read current at the wordline's 50% point while the
real wordline rises over about 0.1 ns. The column deck's own transistor read
of the same bitline (``rbl_fall_check_ns``) agrees with the equation within
5 ps at tt and 15 ps at ss in the first runs of the bench, so the difference
is in the wordline edge, not in C or I.

Records
-------

``make model-records`` runs the model at the tt parameters on three
sequences, once with the controller's RTL and once with its gate netlist.
Every read is checked against a plain memory model in the strobe before the
falling edge and before the next rising edge, and an unknown bit fails.

- ``random``: 16 writes, then 100000 cycles of reads (45%), writes (45%) and
  idle cycles over every word, seed 20261224.
- ``march``: March C- with all-zero and all-one words, then both
  checkerboards written to every word and read back.
- ``power``: the ``power`` bench's sequence, for the model's average power.

Run of commit 26f7cfd, with the parameters in ``model/tt/dav8t_params.svh``:

.. list-table::
   :header-rows: 1

   * - Sequence
     - Cycles
     - Reads checked
     - Failures
     - Average power
   * - random
     - 100019
     - 44849
     - 0
     - 327.5 uW
   * - march
     - 227
     - 112
     - 0
     - 357.0 uW
   * - power
     - 51
     - 16
     - 0
     - 355.9 uW

Both controller views gave the same lines. The whole target took 24 s.

Limits
------

- The read energy is taken at a word of all ones and the write energy at a
  write that flips every bit, so the model's power is an upper bound. On the
  power bench's sequence it gives 355.9 uW where the transistors give
  285.0 uW, 25% high, and it is not used against the power row.
- The standby current is taken from each deck's operating point, with the
  controller in reset. After activity the controller's current in a
  transient decays slowly, from about 58 to 41 nA over 14 ns at tt, so the
  model's 38.7 nA at tt may be low.
- Every row opens after the slowest of the two rows that the array deck
  reads, and every write is complete once its wordline opens.
