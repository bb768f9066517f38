// Reset test of the dav8t controller, which fails on any unknown output bit.
`timescale 1ns / 1ps

module dav8t_ctrl_reset_tb;

  localparam real PERIOD = 10.0;  // 100 MHz
  localparam real LAUNCH = 0.3;   // inputs move after the rising edge
  localparam real RETURN = 0.2;   // ren and wen back from the far end of the decoder

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        EN = 1'bx;
  logic        WE = 1'bx;
  logic [3:0]  A = 'x;
  logic [15:0] D = 'x;
  logic        REN_FAR;
  logic        WEN_FAR;
  logic [3:0]  addr;
  logic        ren;
  logic        wen;
  logic [15:0] wdata;

  logic [21:0] unknown_bits = '0;
  int          unknown_outputs;

  dav8t_ctrl dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  assign #(RETURN) REN_FAR = ren;
  assign #(RETURN) WEN_FAR = wen;

  // CHECKS
  task automatic sample();
    logic [21:0] outputs;
    outputs = {addr, ren, wen, wdata};
    for (int i = 0; i < 22; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_bits[i] = 1'b1;
  endtask

  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    @(posedge CLK);
    #(LAUNCH);
    EN = enable;
    WE = write;
    A  = address;
    D  = data;
    #(PERIOD / 4 - LAUNCH) sample();
    @(negedge CLK);
    #(PERIOD / 4) sample();
  endtask

  // SEQUENCE
  // The clock first runs with unknown inputs, which leaves the enables and
  // their far-end returns unknown as at power-up. Reset is then held over two
  // rising edges with every other input still unknown, as from a processor
  // that is itself in reset. The controller then idles, writes, reads and
  // idles again with every output checked in both phases.
  initial begin
    repeat (2) @(posedge CLK);
    #(LAUNCH);
    RST_N = 1'b0;

    repeat (2) @(posedge CLK);
    #(LAUNCH);
    RST_N = 1'b1;
    EN = 1'b0;
    WE = 1'b0;
    A  = 4'ha;
    D  = 16'h5a5a;
    #(PERIOD / 4 - LAUNCH) sample();
    @(negedge CLK);
    #(PERIOD / 4) sample();

    cycle(1'b0, 1'b0, 4'h3, 16'hc3a5);
    cycle(1'b1, 1'b1, 4'h3, 16'hc3a5);
    cycle(1'b1, 1'b0, 4'hc, 16'h0ff0);
    cycle(1'b0, 1'b0, 4'h0, 16'h0000);
    cycle(1'b0, 1'b0, 4'h0, 16'h0000);

    unknown_outputs = $countones(unknown_bits);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs > 0)
      $fatal(1);
    $finish;
  end

endmodule
