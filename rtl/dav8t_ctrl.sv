// Access controller of the dav8t macro.
module dav8t_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic        REN_FAR,
  input  logic        WEN_FAR,
  output logic [3:0]  addr,
  output logic        ren,
  output logic        wen,
  output logic [15:0] wdata
);

  logic        returns_high;
  logic [3:0]  address_latch;
  logic        enable_latch;
  logic        write_latch;
  logic        read_gate;
  logic        data_hold;
  logic [3:0]  address_in;
  logic [15:0] data_in;

  // INPUT LATCHES
  // Every input latch is transparent while CLK is low and closes one buffer
  // after the clock pin, so that the hold time at the pins stays below a kit
  // flip-flop's clock to output. A, EN and WE also hold their old value until
  // both far-end returns have fallen, because a wordline that is still open
  // would pulse on another row while the address moves.
  assign returns_high = REN_FAR | WEN_FAR;

  // While RST_N is low the address and data latches take zeros in the low
  // phase, once both returns have fallen, so addr and wdata are known after
  // reset whatever A and D carry.
`ifdef SYNTHESIS
  // RESET DRIVERS
  // RST_N reaches the hand-placed enable latch, which the flow may not
  // buffer around, so the twenty gates on A and D get their own drivers.
  logic [2:0] reset_gate;

  (* keep *) sg13g2_buf_2 reset_address_driver   (.A(RST_N), .X(reset_gate[0]));
  (* keep *) sg13g2_buf_2 reset_data_low_driver  (.A(RST_N), .X(reset_gate[1]));
  (* keep *) sg13g2_buf_2 reset_data_high_driver (.A(RST_N), .X(reset_gate[2]));

  assign address_in = A & {4{reset_gate[0]}};
  assign data_in    = D & {{8{reset_gate[2]}}, {8{reset_gate[1]}}};
`else
  assign address_in = A & {4{RST_N}};
  assign data_in    = D & {16{RST_N}};
`endif

`ifdef SYNTHESIS
  // CLOCK DRIVERS
  // Three drivers take the latches, eight at most each, as Liberty's fanout
  // limit asks. The data latches' drivers are OR gates with data_hold, so
  // those latches see no clock edge in cycles that ask for no write, which
  // saves most of the clock's power. The flow builds no clock tree of its
  // own, because the tree's levels delayed the latches enough to need a hold
  // buffer on every input. The drivers are kept, or synthesis would merge
  // them into one.
  logic [2:0] latch_clock;

  (* keep *) sg13g2_buf_4 clock_control_driver   (.A(CLK), .X(latch_clock[0]));
  (* keep *) sg13g2_or2_2 clock_data_low_driver  (.A(CLK), .B(data_hold), .X(latch_clock[1]));
  (* keep *) sg13g2_or2_2 clock_data_high_driver (.A(CLK), .B(data_hold), .X(latch_clock[2]));

  // The multiplexer that keeps the old value is placed by hand with its latch,
  // because synthesis would fold it into the latch enable and put a gate
  // between the clock and the latch. Reset clears EN alone, so that a reset
  // during a write closes the wordline without moving the address under it,
  // and ren cannot pulse as it would if WE cleared first. The address and
  // write latches have the same cell with its reset tied off.
  logic [3:0] address_next;
  logic       enable_next;
  logic       write_next;

  for (genvar bit_index = 0; bit_index < 4; bit_index++) begin : address_bits
    sg13g2_mux2_1 hold_cell (.A0(address_in[bit_index]), .A1(address_latch[bit_index]), .S(returns_high),
                             .X(address_next[bit_index]));
    sg13g2_dllrq_1 latch_cell (.D(address_next[bit_index]), .GATE_N(latch_clock[0]), .RESET_B(1'b1),
                               .Q(address_latch[bit_index]));
  end

  sg13g2_mux2_1  enable_hold (.A0(EN), .A1(enable_latch), .S(returns_high), .X(enable_next));
  sg13g2_dllrq_1 enable_cell (.D(enable_next), .GATE_N(latch_clock[0]), .RESET_B(RST_N), .Q(enable_latch));
  sg13g2_mux2_1  write_hold  (.A0(WE), .A1(write_latch), .S(returns_high), .X(write_next));
  sg13g2_dllrq_1 write_cell  (.D(write_next), .GATE_N(latch_clock[0]), .RESET_B(1'b1), .Q(write_latch));
`else
  always_latch
    if (!CLK && !returns_high)
      address_latch <= address_in;

  always_latch
    if (!RST_N)
      enable_latch <= 1'b0;
    else if (!CLK && !returns_high)
      enable_latch <= EN;

  always_latch
    if (!CLK && !returns_high)
      write_latch <= WE;
`endif

  assign addr = address_latch;

  // WORDLINE ENABLES
  // ren loads the decoder, the precharge, sixteen sense latches and the wire
  // across the macro, so it leaves through a buf_8. wen loads the decoder's
  // write enable input, whose close path is sized for 0.35 ns, so it leaves
  // through an and3_2, which gives its falling edge the drive that the
  // synthesised and3_1 lacked.
  assign read_gate = CLK & enable_latch & ~write_latch;

`ifdef SYNTHESIS
  sg13g2_buf_8  read_driver  (.A(read_gate), .X(ren));
  sg13g2_and3_2 write_driver (.A(CLK), .B(enable_latch), .C(write_latch), .X(wen));
`else
  assign ren = read_gate;
  assign wen = CLK & enable_latch & write_latch;
`endif

  // WRITE DATA
  // wdata drives the write bitlines at all times. Its latches follow D only
  // while CLK is low, EN and WE at the pins ask for a write, and both far-end
  // returns have fallen, so the bitlines settle before the write wordline
  // opens and stay still through reads. EN and WE therefore need a longer
  // setup than D. The data latches have no reset. While RST_N is low they
  // open as for a write and take zeros, in the low phase once both returns
  // have fallen, so a reset during a write does not move the write bitlines
  // under an open write wordline.
  assign data_hold = returns_high | (~(EN & WE) & RST_N);

`ifdef SYNTHESIS
  // The data latches hold through their gated clocks alone. A data_hold that
  // dips in the low phase, when EN and WE move apart, can open them onto D
  // while every wordline is closed, which moves the write bitlines and
  // nothing else, so they carry no hold multiplexer.
  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : data_bits
    sg13g2_dllrq_1 latch_cell (.D(data_in[bit_index]), .GATE_N(latch_clock[1 + bit_index / 8]),
                               .RESET_B(1'b1), .Q(wdata[bit_index]));
  end
`else
  always_latch
    if (!CLK && !data_hold)
      wdata <= data_in;
`endif

endmodule
