// Real-number model of the dav8t macro around its own controller.
`timescale 1ns/1ps

module dav8t (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        EN,
  input  logic        WE,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  output logic [15:0] Q,
  input  logic        VDD,
  input  logic        VSS
);

  // Delays in ns, capacitance in fF, current in uA and nA, energy in pJ, at
  // one corner. The file is written by python3 -m dav8t.model from the block
  // runs of that corner.
`include "dav8t_params.svh"

  logic [3:0]  addr;
  logic        ren;
  logic        wen;
  logic [15:0] wdata;
  logic        REN_FAR;
  logic        WEN_FAR;

  // CONTROLLER
  dav8t_ctrl controller (
    .CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .A(A), .D(D),
    .REN_FAR(REN_FAR), .WEN_FAR(WEN_FAR),
    .addr(addr), .ren(ren), .wen(wen), .wdata(wdata)
  );

  // ENABLE LINES
  // The controller's logic has no delay of its own, so the clock gate, the
  // buffer and the wire to the blocks are one delay for each edge.
  // Every line has its own rise and fall delay, and a pulse shorter than the
  // delay does not pass, as in the gates. A plain delayed assignment would
  // let a short pulse's rise land after its fall and leave the line high.
  logic ren_line;
  logic wen_line;

  dav8t_line #(CLK_TO_REN_NS, REN_FALL_NS) ren_delay (.in(ren), .out(ren_line));
  dav8t_line #(CLK_TO_WEN_NS, WEN_FALL_NS) wen_delay (.in(wen), .out(wen_line));

  // DECODER
  logic [15:0] rwl;
  logic [15:0] wwl;

  dav8t_line #(REN_FAR_NS, REN_FAR_FALL_NS) ren_return (.in(ren_line), .out(REN_FAR));
  dav8t_line #(WEN_FAR_NS, WEN_FAR_FALL_NS) wen_return (.in(wen_line), .out(WEN_FAR));

  for (genvar row = 0; row < 16; row++) begin : rows
    wire read_select  = ren_line === 1'b1 && addr == row;
    wire write_select = wen_line === 1'b1 && addr == row;

    dav8t_line #(REN_TO_RWL_NS, RWL_CLOSE_NS) read_driver  (.in(read_select),  .out(rwl[row]));
    dav8t_line #(WEN_TO_WWL_NS, WWL_CLOSE_NS) write_driver (.in(write_select), .out(wwl[row]));
  end

  // ARRAY
  // Cells are unknown until written, and take the write data for as long as
  // their write wordline is open.
  logic [15:0] memory [0:15];
  wire         read_open = |rwl;

  always @(wwl or wdata)
    for (int row = 0; row < 16; row++)
      if (wwl[row] === 1'b1)
        memory[row] = wdata;

  // READ BITLINES AND SENSE
  // A cell holding 1 discharges its bitline from VDD to the sense trip point
  // at the read current less the keeper's. The sense latch opens with ren, so
  // Q first falls and a bit reading 1 rises again a latch and buffer delay
  // after the trip. A bit reading 0 is valid once the latch has opened.
  for (genvar column = 0; column < 16; column++) begin : columns
    localparam real RBL_FF      = RBL_DEVICE_FF + rbl_wire_ff(column);
    localparam real RBL_FALL_NS = RBL_FF * (VDD_V - TRIP_V) / READ_CURRENT_UA;

    logic rbl_low = 1'b0;   // bitline below the trip point
    logic q_latch = 1'b0;
    logic q_valid = 1'b0;
    logic stored;

    always @(posedge read_open) begin
      stored = memory[addr][column];
      if (stored !== 1'b0) begin
        fork : discharge
          #(RBL_FALL_NS) if (ren_line === 1'b1) rbl_low = stored;
          @(negedge read_open);
        join_any
        disable discharge;
      end
    end

    // precharge
    always @(negedge ren_line) rbl_low = 1'b0;

    always @(posedge ren) q_valid = 1'b0;

    always @(posedge ren_line) begin
      q_latch <= #(SENSE_OPEN_NS) 1'b0;
      if (memory[addr][column] === 1'b0)
        q_valid <= #(SENSE_OPEN_NS) 1'b1;
    end

    always @(rbl_low)
      if (ren_line === 1'b1 && rbl_low !== 1'b0) begin
        q_latch <= #(TRIP_TO_Q_NS) rbl_low;
        q_valid <= #(TRIP_TO_Q_NS) 1'b1;
      end

    // A latch that closes before its bit has tripped holds the 0 it opened on.
    always @(negedge ren_line) q_valid <= #(SENSE_OPEN_NS) 1'b1;

    assign Q[column] = VDD === 1'b1 && VSS === 1'b0 && q_valid ? q_latch : 1'bx;
  end

  // ENERGY
  // Every clock edge, read and write adds its energy above leakage, and the
  // standby current is charged for the time elapsed.
  real access_energy_pj = 0.0;
  real energy_pj = 0.0;

  always @(posedge CLK) access_energy_pj = access_energy_pj + CLOCK_ENERGY_PJ;
  always @(posedge ren) access_energy_pj = access_energy_pj + READ_ENERGY_PJ;
  always @(posedge wen) access_energy_pj = access_energy_pj + WRITE_ENERGY_PJ;

  always @(CLK or access_energy_pj)
    energy_pj = access_energy_pj + STANDBY_NA * VDD_V * $realtime * 1e-6;

endmodule

// Inertial delay of a wordline or enable line, low until its first rise.
module dav8t_line #(
  parameter real RISE_NS = 0.1,
  parameter real FALL_NS = 0.1
) (
  input  logic in,
  output logic out
);

  int changes = 0;

  initial out = 1'b0;

  task automatic settle(input int change, input logic value);
    #(value ? RISE_NS : FALL_NS);
    if (change == changes)
      out = value;
  endtask

  always @(in) begin
    changes = changes + 1;
    fork
      settle(changes, in === 1'b1);
    join_none
  end

endmodule
