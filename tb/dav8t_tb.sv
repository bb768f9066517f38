// Self-checking bench of the dav8t controller inside the macro model.
`timescale 1ns / 1ps

// The controller's instance inside the model, for the checks on its outputs.
`ifndef CTRL_PATH
`define CTRL_PATH dut.controller
`endif

module dav8t_tb;

  localparam real PERIOD = 10.0;       // 100 MHz
  localparam real LAUNCH = 0.3;        // a processor's flip-flops
  localparam real SETUP_DATA = 0.6;    // A and D
  localparam real SETUP_ENABLE = 1.2;  // EN and WE
  localparam real HOLD = 0.1;
  localparam real INSIDE = 0.05;       // margin of the cases just inside each limit
  localparam real AFTER = 0.05;        // checks around an edge or a reset
  localparam real STROBE = 3.0;        // read access limit of the specification
  localparam real HIGH_SAMPLE = 2.5;
  localparam real LOW_SAMPLE = 7.5;
  localparam real HOLD_SAMPLE = 9.95;  // Q just ahead of the next rising edge
  localparam int  RANDOM_CYCLES = 4000;
  localparam int  MAX_CYCLES = 6000;

  typedef enum int {IDLE, READ, WRITE, RESET_WRITE} operation_t;
  typedef enum int {NOMINAL, AT_LIMIT, JUST_INSIDE} timing_t;

  // CHECK CLASSES
  localparam int READ_DATA = 0;    // Q at the strobe against the reference memory
  localparam int READ_HOLD = 1;    // Q still holds the last read ahead of the next edge
  localparam int ENABLES = 2;      // ren and wen in both phases
  localparam int ADDRESS = 3;      // addr through an access
  localparam int WRITE_DATA = 4;   // wdata through a write
  localparam int RESET_WORD = 5;   // every bit of the word cut by reset is old or new
  localparam int RESET_CLEAR = 6;  // reset closes the write, keeps addr, and then clears wdata
  localparam int ADDRESS_STILL = 7;  // addr still while a wordline may be open
  localparam int DATA_STILL = 8;     // wdata still while a write wordline may be open
  localparam int CLASSES = 9;

  logic        CLK = 1'b0;
  logic        RST_N = 1'b1;
  logic        EN = 1'bx;
  logic        WE = 1'bx;
  logic [3:0]  A = 'x;
  logic [15:0] D = 'x;
  logic [15:0] Q;
  logic        VDD = 1'b1;
  logic        VSS = 1'b0;

  dav8t dut (.*);

  always #(PERIOD / 2) CLK = ~CLK;

  // REFERENCE
  logic [15:0] reference [16];
  logic [15:0] interrupted_old [16];
  logic [15:0] interrupted_new [16];
  logic        interrupted [16];
  logic [15:0] last_read;
  logic        read_seen = 1'b0;
  logic        checking = 1'b0;

  operation_t  current_operation = IDLE;
  real         reset_at;
  logic [3:0]  current_address;
  logic [15:0] current_data;

  int          checked [CLASSES];
  int          failed [CLASSES];
  logic [37:0] unknown_bits = '0;
  int          seed = 8;

  initial
    for (int i = 0; i < CLASSES; i++) begin
      checked[i] = 0;
      failed[i] = 0;
    end

  initial
    for (int i = 0; i < 16; i++)
      interrupted[i] = 1'b0;

  // CHECKS
  function automatic void check(input int class_index, input logic pass, input string what);
    checked[class_index]++;
    if (pass !== 1'b1) begin
      failed[class_index]++;
      if (failed[class_index] <= 5)
        $display("FAIL %0s at %0t ps", what, $time);
    end
  endfunction

  // Q is counted at the read strobe only, since it is unknown through every
  // access and before the first read.
  function automatic void sample_unknown(input logic with_q);
    logic [37:0] outputs;
    outputs = {Q, `CTRL_PATH.addr, `CTRL_PATH.ren, `CTRL_PATH.wen, `CTRL_PATH.wdata};
    for (int i = 0; i < (with_q ? 38 : 22); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_bits[i] = 1'b1;
  endfunction

  function automatic logic old_or_new(input logic [15:0] word, input logic [15:0] old_word,
                                      input logic [15:0] new_word);
    for (int i = 0; i < 16; i++)
      if (word[i] !== old_word[i] && word[i] !== new_word[i])
        return 1'b0;
    return 1'b1;
  endfunction

  // A wordline may be open from the rising edge of its enable until its
  // far-end return falls.
  logic address_moved = 1'b0;
  logic data_moved = 1'b0;

  always @(`CTRL_PATH.addr)
    if (`CTRL_PATH.ren !== 1'b0 || `CTRL_PATH.wen !== 1'b0
        || `CTRL_PATH.REN_FAR !== 1'b0 || `CTRL_PATH.WEN_FAR !== 1'b0)
      address_moved = 1'b1;

  always @(`CTRL_PATH.wdata)
    if (`CTRL_PATH.wen !== 1'b0 || `CTRL_PATH.WEN_FAR !== 1'b0)
      data_moved = 1'b1;

  // Under reset the data latches take zeros once the write wordline has
  // closed, which is checked as reset is released.
  always @(posedge RST_N)
    if (checking && current_operation == RESET_WRITE)
      check(RESET_CLEAR, `CTRL_PATH.wdata === 16'h0000, "wdata cleared by the end of reset");

  always @(posedge CLK) begin
    operation_t  operation;
    logic [3:0]  address;
    logic [15:0] data;
    logic        enabled;
    real         edge_time;

    edge_time = $realtime;
    #(AFTER);
    operation = current_operation;
    address = current_address;
    data = current_data;
    enabled = checking;

    if (enabled && operation == RESET_WRITE) begin
      #(edge_time + reset_at - AFTER - $realtime);
      check(RESET_CLEAR, `CTRL_PATH.wen === 1'b1, "write open ahead of the reset");
      #(2 * AFTER);
      check(RESET_CLEAR, `CTRL_PATH.wen === 1'b0 && `CTRL_PATH.ren === 1'b0,
            "enables low under reset");
      check(RESET_CLEAR, `CTRL_PATH.addr === address, "address kept under reset");
    end

    #(edge_time + HIGH_SAMPLE - $realtime);
    if (enabled && operation != RESET_WRITE) begin
      sample_unknown(1'b0);
      check(ENABLES, `CTRL_PATH.ren === (operation == READ), "ren in the high phase");
      check(ENABLES, `CTRL_PATH.wen === (operation == WRITE), "wen in the high phase");
      if (operation != IDLE)
        check(ADDRESS, `CTRL_PATH.addr === address, "addr in the high phase");
      if (operation == WRITE)
        check(WRITE_DATA, `CTRL_PATH.wdata === data, "wdata in the high phase");
    end

    #(edge_time + STROBE - $realtime);
    if (enabled && operation == READ) begin
      sample_unknown(1'b1);
      if (interrupted[address]) begin
        check(RESET_WORD, old_or_new(Q, interrupted_old[address], interrupted_new[address]),
              "word cut by reset neither old nor new");
        $display("word %0d cut by reset reads %h (old %h, new %h)", address, Q,
                 interrupted_old[address], interrupted_new[address]);
        reference[address] = Q;
        interrupted[address] = 1'b0;
      end else
        check(READ_DATA, ^Q !== 1'bx && Q === reference[address],
              $sformatf("Q %h at the strobe of word %0d, not %h", Q, address, reference[address]));
      last_read = reference[address];
      read_seen = 1'b1;
    end

    #(edge_time + LOW_SAMPLE - $realtime);
    if (enabled) begin
      sample_unknown(1'b0);
      check(ENABLES, `CTRL_PATH.ren === 1'b0 && `CTRL_PATH.wen === 1'b0,
            "enables in the low phase");
    end

    if (enabled) begin
      check(ADDRESS_STILL, !address_moved, "addr moved under an open wordline");
      check(DATA_STILL, !data_moved, "wdata moved under an open write wordline");
    end
    address_moved = 1'b0;
    data_moved = 1'b0;

    #(edge_time + HOLD_SAMPLE - $realtime);
    if (enabled && read_seen)
      check(READ_HOLD, Q === last_read, "Q held to the next edge");
  end

  // STIMULUS
  // A cycle is entered at a rising edge and drives the inputs sampled at the
  // next one. At the limits, the old inputs are held exactly to the hold time
  // and then replaced by other values until the setup time, so that a latch
  // that is open out of turn takes a wrong address, enable or data word. In
  // between, EN and WE ask for a read ahead of a write and for a write
  // otherwise, which opens the write data latches out of turn.
  task automatic cycle(input operation_t operation, input logic [3:0] address,
                       input logic [15:0] data, input timing_t timing = NOMINAL);
    logic enable;
    logic write;
    real  margin;

    enable = operation != IDLE;
    write = operation == WRITE;
    if (timing == NOMINAL) begin
      #(LAUNCH);
      {EN, WE, A, D} = {enable, write, address, data};
    end else begin
      margin = timing == JUST_INSIDE ? INSIDE : 0.0;
      #(HOLD + margin);
      {EN, WE, A, D} = {1'b1, ~write, ~address, ~data};
      #(PERIOD - HOLD - SETUP_ENABLE - 2 * margin);
      {EN, WE} = {enable, write};
      #(SETUP_ENABLE - SETUP_DATA);
      {A, D} = {address, data};
    end

    @(posedge CLK);
    current_operation = operation;
    current_address = address;
    current_data = data;
    if (operation == WRITE)
      reference[address] = data;
  endtask

  task automatic random_cycle(input timing_t timing);
    int choice;
    operation_t operation;

    choice = {$random(seed)} % 5;
    operation = choice == 0 ? IDLE : choice < 3 ? READ : WRITE;
    cycle(operation, 4'({$random(seed)}), 16'({$random(seed)}), timing);
  endtask

  // Reset falls inside the high phase of a write, at the given time after its
  // edge, and rises again in the low phase with EN and WE low.
  task automatic reset_write(input logic [3:0] address, input logic [15:0] data,
                             input real reset_time);
    logic [15:0] old_word;

    old_word = reference[address];
    cycle(WRITE, address, data);
    current_operation = RESET_WRITE;
    reset_at = reset_time;
    interrupted_old[address] = old_word;
    interrupted_new[address] = data;
    interrupted[address] = 1'b1;
    fork
      begin
        #(reset_time) RST_N = 1'b0;
        #(PERIOD / 2 + 1.0 - reset_time) RST_N = 1'b1;
      end
      cycle(IDLE, 4'h0, 16'h0000);
    join
  endtask

  // SEQUENCE
  initial begin
    logic [15:0] pattern;

    // Power-up with unknown inputs, then reset over two rising edges
    repeat (2) @(posedge CLK);
    #(LAUNCH);
    RST_N = 1'b0;
    {EN, WE, A, D} = {1'b0, 1'b0, 4'h0, 16'h0000};
    repeat (2) @(posedge CLK);
    #(LAUNCH) RST_N = 1'b1;
    @(posedge CLK);
    checking = 1'b1;

    // Both checkerboards over every address
    for (int phase = 0; phase < 2; phase++) begin
      for (int address = 0; address < 16; address++) begin
        pattern = (address % 2 == phase) ? 16'h5555 : 16'haaaa;
        cycle(WRITE, 4'(address), pattern);
      end
      for (int address = 0; address < 16; address++)
        cycle(READ, 4'(address), 16'h0000);
    end

    // Every write read back in the next cycle
    for (int address = 0; address < 16; address++) begin
      cycle(WRITE, 4'(address), 16'({$random(seed)}));
      cycle(READ, 4'(address), 16'({$random(seed)}));
    end

    // Inputs at their setup and hold limits, then just inside them
    for (int timing = AT_LIMIT; timing <= JUST_INSIDE; timing++)
      for (int address = 0; address < 16; address++) begin
        cycle(WRITE, 4'(address), 16'({$random(seed)}), timing_t'(timing));
        cycle(WRITE, 4'(address + 1), 16'({$random(seed)}), timing_t'(timing));
        cycle(READ, 4'(address), 16'h0000, timing_t'(timing));
        cycle(READ, 4'(address + 1), 16'hffff, timing_t'(timing));
        cycle(IDLE, 4'(address + 2), 16'({$random(seed)}), timing_t'(timing));
        cycle(WRITE, 4'(address), ~reference[address], timing_t'(timing));
        cycle(READ, 4'(address), 16'h0000, timing_t'(timing));
        cycle(READ, 4'(address + 1), 16'h0000, NOMINAL);
      end

    // Random reads and writes, each at one of the three timings
    for (int i = 0; i < RANDOM_CYCLES; i++)
      random_cycle(timing_t'({$random(seed)} % 3));

    // Reset in a write, early and late in the high phase. The word cut by the
    // reset is read first, then every word, then writes and reads go on.
    for (int attempt = 0; attempt < 2; attempt++) begin
      cycle(WRITE, 4'h6, 16'hff00);
      cycle(WRITE, 4'h7, 16'h0ff0);
      cycle(READ, 4'h6, 16'h0000);
      reset_write(4'h6, 16'hf0f0, attempt == 0 ? 0.3 : HIGH_SAMPLE - 0.5);
      for (int address = 6; address < 6 + 16; address++)
        cycle(READ, 4'(address), 16'h0000);
      for (int i = 0; i < 16; i++) begin
        cycle(WRITE, 4'h6 + 4'(i), 16'({$random(seed)}));
        cycle(READ, 4'h6 + 4'(i), 16'h0000);
      end
      repeat (40)
        random_cycle(NOMINAL);
    end

    cycle(IDLE, 4'h0, 16'h0000);
    cycle(IDLE, 4'h0, 16'h0000);
    @(posedge CLK);
    report();
    $finish;
  end

  // The simulated time is bounded by a cycle count.
  initial begin
    #(MAX_CYCLES * PERIOD);
    $display("the sequence did not end within %0d cycles", MAX_CYCLES);
    $fatal(1);
  end

  // REPORT
  task automatic report();
    string names [CLASSES] = '{"read data", "read hold", "enables", "address", "write data",
                               "reset word", "reset clear", "address still", "data still"};
    int failures = 0;

    for (int i = 0; i < CLASSES; i++) begin
      $display("%-14s checked %6d  failed %6d", names[i], checked[i], failed[i]);
      failures += failed[i];
      if (checked[i] == 0) begin
        $display("%0s made no check", names[i]);
        $fatal(1);
      end
    end
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
  endtask

endmodule
