// Testbench of the real-number model: applies a vector file and checks every read.
`timescale 1ns/1ps

module dav8t_model_tb;

  localparam int MAX_CYCLES   = 200000;
  localparam real LAUNCH_NS   = 0.3;    // inputs move after the rising edge
  localparam real HIGH_STROBE = 0.1;    // before the falling edge of a read
  localparam real LOW_STROBE  = 0.5;    // before the next rising edge

  logic        CLK = 1'b0;
  logic        RST_N = 1'b0;
  logic        EN = 1'b0;
  logic        WE = 1'b0;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [15:0] Q;
  logic        VDD = 1'b1;
  logic        VSS = 1'b0;

  dav8t dut (.CLK(CLK), .RST_N(RST_N), .EN(EN), .WE(WE), .A(A), .D(D), .Q(Q), .VDD(VDD), .VSS(VSS));

  // VECTORS
  logic        reset_v    [0:MAX_CYCLES-1];
  logic        enable_v   [0:MAX_CYCLES-1];
  logic        write_v    [0:MAX_CYCLES-1];
  logic [3:0]  address_v  [0:MAX_CYCLES-1];
  logic [15:0] data_v     [0:MAX_CYCLES-1];
  logic        check_v    [0:MAX_CYCLES-1];
  logic [15:0] expected_v [0:MAX_CYCLES-1];
  logic        measured_v [0:MAX_CYCLES-1];

  // LAST CHANGE OF EACH Q BIT
  real changed_at [0:15];

  for (genvar bit_index = 0; bit_index < 16; bit_index++) begin : watch
    always @(Q[bit_index]) changed_at[bit_index] = $realtime;
  end

  task automatic apply(input int cycle);
    RST_N = !reset_v[cycle];
    EN    = enable_v[cycle];
    WE    = write_v[cycle];
    A     = address_v[cycle];
    D     = data_v[cycle];
  endtask

  int failures = 0;
  int reads = 0;

  task automatic strobe(input int cycle, input string when);
    if (Q !== expected_v[cycle]) begin
      failures++;
      $display("error cycle %0d word %h %s: Q = %h, %h expected", cycle, address_v[cycle], when, Q,
               expected_v[cycle]);
    end
  endtask

  initial begin
    string path;
    real period, edge_time, access, latest;
    int file, count, fields;
    int reset_in, enable_in, write_in, check_in, measured_in;
    logic [3:0] address_in;
    logic [15:0] data_in, expected_in;

    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
    if (!$value$plusargs("period=%f", period)) period = 10.0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%d %d %d %h %h %d %h %d\n", reset_in, enable_in, write_in, address_in, data_in,
                       check_in, expected_in, measured_in);
      if (fields != 8) $fatal(1, "%s: line %0d has %0d of 8 fields", path, count + 1, fields);
      if (count >= MAX_CYCLES) $fatal(1, "%s: more than %0d cycles", path, MAX_CYCLES);
      reset_v[count] = reset_in;
      enable_v[count] = enable_in;
      write_v[count] = write_in;
      address_v[count] = address_in;
      data_v[count] = data_in;
      check_v[count] = check_in;
      expected_v[count] = expected_in;
      measured_v[count] = measured_in;
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "%s holds no cycle", path);

    // CYCLES
    apply(0);
    #(period / 2);
    for (int cycle = 0; cycle < count; cycle++) begin
      CLK = 1'b1;
      edge_time = $realtime;
      #(LAUNCH_NS);
      if (cycle + 1 < count) apply(cycle + 1);
      #(period / 2 - LAUNCH_NS - HIGH_STROBE);
      if (check_v[cycle]) strobe(cycle, "in the high phase");
      #(HIGH_STROBE);
      CLK = 1'b0;
      #(period / 2 - LOW_STROBE);
      if (check_v[cycle]) begin
        reads++;
        strobe(cycle, "before the next edge");
        if (measured_v[cycle]) begin
          latest = changed_at[0];
          for (int bit_index = 1; bit_index < 16; bit_index++)
            if (changed_at[bit_index] > latest) latest = changed_at[bit_index];
          access = latest - edge_time;
          $display("read %0d %h %.4f", cycle, address_v[cycle], access);
        end
      end
      #(LOW_STROBE);
    end

    $display("cycles = %0d", count);
    $display("reads = %0d", reads);
    $display("failures = %0d", failures);
    $display("energy_pj = %.6f", dut.energy_pj);
    $display("time_ns = %.3f", $realtime);
    $finish;
  end

endmodule
