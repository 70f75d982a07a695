// Self-checking bench of the controller inside the macro model, against its own reference memory
`timescale 1ns / 1ps

module ebers_ctrl_bench;

  localparam int CYCLES = 3000;
  localparam int SHOWN = 5;

  typedef enum logic [1:0] {IDLE, READ, WRITE, RESET} operation_t;

  // Checks
  localparam int READ_WRONG = 0;
  localparam int READ_UNKNOWN = 1;
  localparam int DOUT_MOVED = 2;
  localparam int DOUT_NOT_HELD = 3;
  localparam int DOUT_NOT_ZERO = 4;
  localparam int SAE_IN_WRITE = 5;
  localparam int SAE_IN_IDLE = 6;
  localparam int SAE_COUNT = 7;
  localparam int SAE_UNKNOWN = 8;
  localparam int WORDLINE_UNKNOWN = 9;
  localparam int WORDLINE_TWO = 10;
  localparam int WORDLINE_WRONG_ROW = 11;
  localparam int WORDLINE_IN_IDLE = 12;
  localparam int WORDLINE_AT_EDGE = 13;
  localparam int ACCESS_TIME = 14;
  localparam int COLUMN_UNKNOWN = 15;
  localparam int PRECHARGE_ON_ROW = 16;
  localparam int DRIVE_OUTSIDE_WRITE = 17;
  localparam int DRIVE_AGAINST_PRECHARGE = 18;
  localparam int DRIVE_NOT_ISOLATED = 19;
  localparam int STIMULUS = 20;
  localparam int SENSE_ISOLATED = 21;
  localparam int CHECKS = 22;

  string check_name[CHECKS];
  int    check_failures[CHECKS];
  int    failures;
  int    cycle;

  initial begin
    check_name[READ_WRONG]         = "read data wrong";
    check_name[READ_UNKNOWN]       = "read data unknown";
    check_name[DOUT_MOVED]         = "dout moved outside a read";
    check_name[DOUT_NOT_HELD]      = "dout not held at the end of a write or idle cycle";
    check_name[DOUT_NOT_ZERO]      = "dout not 0 during or after reset";
    check_name[SAE_IN_WRITE]       = "sae rose in a write cycle";
    check_name[SAE_IN_IDLE]        = "sae rose in an idle or reset cycle";
    check_name[SAE_COUNT]          = "sae did not rise exactly once in a read";
    check_name[SAE_UNKNOWN]        = "sae unknown";
    check_name[WORDLINE_UNKNOWN]   = "wordline unknown";
    check_name[WORDLINE_TWO]       = "two wordlines high";
    check_name[WORDLINE_WRONG_ROW] = "wordline of a row other than the address";
    check_name[WORDLINE_IN_IDLE]   = "wordline high in an idle or reset cycle";
    check_name[WORDLINE_AT_EDGE]   = "wordline still high at the next clock edge";
    check_name[ACCESS_TIME]        = "access_ns not within the period";
    check_name[COLUMN_UNKNOWN]     = "pre_n, we_en or sa_iso unknown";
    check_name[PRECHARGE_ON_ROW]   = "precharge on with a wordline high";
    check_name[DRIVE_OUTSIDE_WRITE]     = "we_en high outside a write cycle";
    check_name[DRIVE_AGAINST_PRECHARGE] = "we_en high with precharge on";
    check_name[DRIVE_NOT_ISOLATED]      = "we_en high with the sense amplifiers not isolated";
    check_name[STIMULUS]           = "sequence lacks a required case";
    check_name[SENSE_ISOLATED]     = "sense amplifiers isolated as sae rose in a read";
    for (int check = 0; check < CHECKS; check++) check_failures[check] = 0;
    failures = 0;
  end

  // Macro
  logic        clk;
  logic        rst_n;
  logic        ce;
  logic        we;
  logic [3:0]  addr;
  logic [15:0] din;
  logic        lv_mode;
  logic [15:0] dout;

  ebers_model dut (
      .clk    (clk),
      .rst_n  (rst_n),
      .ce     (ce),
      .we     (we),
      .addr   (addr),
      .din    (din),
      .lv_mode(lv_mode),
      .dout   (dout)
  );

  // Mode and timing
  real   mode_value;
  real   period_ns;
  real   high_ns;
  real   hold_ns;
  int    seed;
  int    first_seed;
  string mode_name;

  initial begin
    if (!$value$plusargs("lv_mode=%f", mode_value)) $fatal(1, "bench: lv_mode missing");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    first_seed = seed;
    if (mode_value > 0.5) begin
      mode_name = "low-voltage";
      period_ns = 25.0;
      high_ns   = 12.0;
      hold_ns   = 1.5;
    end else begin
      mode_name = "run";
      period_ns = 10.0;
      high_ns   = 5.0;
      hold_ns   = 1.0;
    end
  end

  // Clock, pins X until 1 ns
  initial begin
    #1 clk = 1'b0;
    #(period_ns - 1.0);
    forever begin
      clk = 1'b1;
      #(high_ns) clk = 1'b0;
      #(period_ns - high_ns);
    end
  end

  function automatic void fail(input int check, input string detail);
    failures++;
    check_failures[check]++;
    if (check_failures[check] <= SHOWN)
      $display("FAIL %0.3f ns, cycle %0d: %s, %s", $realtime, cycle, check_name[check], detail);
  endfunction

  // Reference memory
  // A write cut short by reset leaves each of its bits either old or new, so those bits are held
  // as doubtful until the next read of the word settles them.
  logic [15:0] expected[16];
  logic [15:0] doubtful[16];
  logic [15:0] held_dout;

  // Cycle state
  bit          armed;
  operation_t  current_op;
  logic [3:0]  current_address;
  logic [15:0] current_data;
  operation_t  previous_op;
  logic [3:0]  previous_address;
  bit          hit_by_reset;
  int          sae_rises;

  // Operation counts
  int reads;
  int writes;
  int idles;
  int reset_cycles;
  int resets;
  int resets_in_access;
  int reads_after_write_same;
  int reads_after_write_other;
  int complement_pairs;
  real largest_access_ns;

  // Random sequence
  function automatic int below(input int limit);
    below = $unsigned($random(seed)) % limit;
  endfunction

  function automatic logic [15:0] random_data();
    case (below(8))
      0:       random_data = 16'h0000;
      1:       random_data = 16'hffff;
      2:       random_data = 16'haaaa;
      3:       random_data = 16'h5555;
      default: random_data = $random(seed);
    endcase
  endfunction

  operation_t  plan_op[8];
  logic [3:0]  plan_address[8];
  logic [15:0] plan_data[8];
  int          plan_length;
  int          plan_index;
  int          fill_address;

  task automatic plan(input operation_t op, input logic [3:0] address, input logic [15:0] data);
    plan_op[plan_length]      = op;
    plan_address[plan_length] = address;
    plan_data[plan_length]    = data;
    plan_length++;
  endtask

  task automatic new_pattern();
    logic [3:0]  address;
    logic [3:0]  other;
    logic [15:0] data;
    int          choice;

    plan_length = 0;
    plan_index  = 0;
    address     = below(16);
    data        = random_data();
    other       = address ^ (1 + below(15));
    choice      = below(100);

    // fill every word first
    if (fill_address < 16) begin
      plan(WRITE, fill_address, data);
      fill_address++;
    end else if (choice < 18) plan(READ, address, random_data());
    else if (choice < 32) plan(WRITE, address, data);
    else if (choice < 40) plan(IDLE, address, data);
    else if (choice < 55) begin
      plan(WRITE, address, data);
      plan(READ, address, random_data());
    end else if (choice < 70) begin
      plan(WRITE, address, data);
      plan(READ, other, random_data());
      plan(READ, address, random_data());
    end else if (choice < 85) begin
      plan(READ, address, random_data());
      plan(READ, ~address, random_data());
      plan(READ, address, random_data());
    end else if (choice < 95) begin
      plan(WRITE, address, data);
      plan(WRITE, ~address, ~data);
      plan(READ, address, random_data());
      plan(READ, ~address, random_data());
    end else begin
      plan(IDLE, address, data);
      plan(IDLE, ~address, ~data);
      plan(READ, other, data);
    end
  endtask

  // Resets in mid-access
  // An offset below 1 is a fraction of the model's access time after the clock edge, so the
  // reset lands in the clock stage, the replica or the sense stage of both modes. One of 1 or
  // more is that many high times after the edge, in the low phase. Each reset is released at
  // its own point after a later edge: in the high phase at the hold time, or in the low phase.
  localparam int RESETS = 8;
  int         reset_cycle[RESETS]   = '{300, 700, 1100, 1500, 1900, 2300, 2500, 2700};
  real        reset_offset[RESETS]  = '{0.45, 0.75, 0.2, 0.92, 0.6, 1.2, 0.85, 1.5};
  int         reset_edges[RESETS]   = '{1, 1, 2, 2, 3, 1, 1, 1};
  bit         release_low[RESETS]   = '{0, 1, 0, 1, 1, 0, 1, 0};
  operation_t reset_op[RESETS]      = '{WRITE, READ, READ, WRITE, READ, IDLE, READ, WRITE};

  function automatic operation_t forced_op(input int at_cycle, input operation_t op);
    forced_op = op;
    for (int index = 0; index < RESETS; index++) begin
      if (reset_cycle[index] == at_cycle) forced_op = reset_op[index];
    end
  endfunction

  // Pins for the next edge
  operation_t  next_op;
  logic [3:0]  next_address;
  logic [15:0] next_data;

  task automatic drive_next(input int at_cycle);
    if (plan_index == plan_length) new_pattern();
    next_op      = forced_op(at_cycle, plan_op[plan_index]);
    next_address = plan_address[plan_index];
    next_data    = plan_data[plan_index];
    plan_index++;

    ce   = (next_op == READ || next_op == WRITE);
    we   = (next_op == WRITE) ? 1'b1 : (next_op == READ) ? 1'b0 : below(2);
    addr = next_address;
    din  = (next_op == WRITE) ? next_data : random_data();
  endtask

  // End of a cycle
  task automatic finish_cycle();
    logic [15:0] word;
    logic [15:0] mismatch;

    if (current_op == RESET || hit_by_reset) begin
      if (current_op == WRITE) begin
        doubtful[current_address] |= expected[current_address] ^ current_data;
        expected[current_address] = current_data;
      end
      if (dout !== 16'b0) fail(DOUT_NOT_ZERO, $sformatf("dout %h", dout));
      held_dout = 16'b0;
      reset_cycles++;
      return;
    end

    case (current_op)
      READ: begin
        reads++;
        if (sae_rises != 1) fail(SAE_COUNT, $sformatf("%0d rises", sae_rises));
        word     = expected[current_address];
        mismatch = (dout ^ word) & ~doubtful[current_address];
        if ($isunknown(dout))
          fail(READ_UNKNOWN, $sformatf("address %h, dout %h, expected %h", current_address,
                                       dout, word));
        else if (mismatch != 0)
          fail(READ_WRONG, $sformatf("address %h, dout %h, expected %h", current_address, dout,
                                     word));
        if (!$isunknown(dout)) begin
          expected[current_address] = (word & ~doubtful[current_address]) |
                                      (dout & doubtful[current_address]);
          doubtful[current_address] = 16'b0;
        end
        held_dout = dout;

        if (dut.access_ns <= 0.0 || dut.access_ns >= period_ns)
          fail(ACCESS_TIME, $sformatf("access_ns %0.3f", dut.access_ns));
        if (dut.access_ns > largest_access_ns) largest_access_ns = dut.access_ns;

        if (previous_op == WRITE && previous_address == current_address)
          reads_after_write_same++;
        if (previous_op == WRITE && previous_address != current_address)
          reads_after_write_other++;
        if (previous_op == READ && previous_address == ~current_address) complement_pairs++;
      end
      WRITE: begin
        writes++;
        if (dout !== held_dout) fail(DOUT_NOT_HELD, $sformatf("dout %h, held %h", dout, held_dout));
        expected[current_address] = current_data;
        doubtful[current_address] = 16'b0;
      end
      default: begin
        idles++;
        if (dout !== held_dout) fail(DOUT_NOT_HELD, $sformatf("dout %h, held %h", dout, held_dout));
      end
    endcase
  endtask

  // Sequence
  initial begin
    armed                   = 1'b0;
    cycle                   = 0;
    hit_by_reset            = 1'b0;
    sae_rises               = 0;
    current_op              = RESET;
    previous_op             = RESET;
    current_address         = '0;
    previous_address        = '0;
    held_dout               = '0;
    plan_length             = 0;
    plan_index              = 0;
    fill_address            = 0;
    reads                   = 0;
    writes                  = 0;
    idles                   = 0;
    reset_cycles            = 0;
    resets                  = 0;
    resets_in_access        = 0;
    reads_after_write_same  = 0;
    reads_after_write_other = 0;
    complement_pairs        = 0;
    largest_access_ns       = 0.0;
    for (int word = 0; word < 16; word++) begin
      expected[word] = 'x;
      doubtful[word] = '0;
    end

    // power-up reset over two edges
    #1;
    rst_n   = 1'b0;
    ce      = 1'b0;
    we      = 1'b0;
    addr    = '0;
    din     = '0;
    lv_mode = (mode_value > 0.5);
    repeat (2) @(posedge clk);
    #(hold_ns);
    rst_n = 1'b1;
    drive_next(1);

    for (int step = 1; step <= CYCLES; step++) begin
      @(posedge clk);
      cycle            = step;
      previous_op      = current_op;
      previous_address = current_address;
      current_op       = (rst_n === 1'b1) ? next_op : RESET;
      current_address  = next_address;
      current_data     = next_data;
      hit_by_reset     = 1'b0;
      sae_rises        = 0;
      armed            = 1'b1;
      if (dut.wordline !== 16'b0) fail(WORDLINE_AT_EDGE, $sformatf("wordline %h", dut.wordline));

      #(hold_ns);
      drive_next(cycle + 1);

      #(period_ns - hold_ns - 0.05);
      finish_cycle();
    end

    // Summary
    if (reads_after_write_same == 0) fail(STIMULUS, "no read right after a write of its word");
    if (reads_after_write_other == 0) fail(STIMULUS, "no read right after a write of another word");
    if (complement_pairs == 0) fail(STIMULUS, "no reads of complementary addresses back to back");
    if (resets != RESETS) fail(STIMULUS, $sformatf("%0d of %0d resets", resets, RESETS));
    if (resets_in_access < 3)
      fail(STIMULUS, $sformatf("%0d resets in mid-access, 3 wanted", resets_in_access));
    if (dut.mode_mismatches != 0)
      fail(STIMULUS, $sformatf("%0d accesses with lv_mode against the stage values",
                               dut.mode_mismatches));

    $display("%0s mode, period %0.1f ns, seed %0d, %0d cycles", mode_name, period_ns, first_seed,
             CYCLES);
    $display("operations: %0d reads, %0d writes, %0d idle, %0d reset cycles",
             reads, writes, idles, reset_cycles);
    $display("resets: %0d, of which %0d in mid-access", resets, resets_in_access);
    $display("reads after a write: %0d same word, %0d other word; complementary read pairs %0d",
             reads_after_write_same, reads_after_write_other, complement_pairs);
    $display("largest access time %0.3f ns", largest_access_ns);
    for (int check = 0; check < CHECKS; check++) begin
      if (check_failures[check] > 0)
        $display("check '%s' failed %0d times", check_name[check], check_failures[check]);
    end
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Reset pulses
  // A reset counts as mid-access only if it lands in an access before the model's access time.
  real access_estimate;

  initial begin
    real launched;
    wait (armed);
    access_estimate = dut.clock_ns + dut.decoder_ns + dut.replica_ns + dut.sense_enable_ns +
                      dut.output_ns;
    for (int index = 0; index < RESETS; index++) begin
      wait (cycle == reset_cycle[index]);
      launched = $realtime;
      if (reset_offset[index] < 1.0) #(reset_offset[index] * access_estimate);
      else #(reset_offset[index] * high_ns);
      rst_n        = 1'b0;
      hit_by_reset = 1'b1;
      resets++;
      if ((current_op == READ || current_op == WRITE) && $realtime - launched < access_estimate)
        resets_in_access++;
      repeat (reset_edges[index]) @(posedge clk);
      if (release_low[index]) #(high_ns + 1.0) rst_n = 1'b1;
      else #(hold_ns) rst_n = 1'b1;
    end
  end

  // Monitors
  always @(dout) begin
    if (armed && rst_n === 1'b1 && current_op != READ)
      fail(DOUT_MOVED, $sformatf("dout %h, held %h", dout, held_dout));
  end

  always @(dut.sae) begin
    if (armed && $isunknown(dut.sae)) fail(SAE_UNKNOWN, "sae unknown");
    else if (armed && dut.sae === 1'b1) begin
      sae_rises++;
      if (current_op == READ && dut.sa_iso !== 1'b0)
        fail(SENSE_ISOLATED, $sformatf("address %h, sa_iso %b", current_address, dut.sa_iso));
      if (current_op == WRITE) fail(SAE_IN_WRITE, $sformatf("address %h", current_address));
      else if (current_op != READ) fail(SAE_IN_IDLE, $sformatf("address %h", current_address));
    end
  end

  always @(dut.wordline) begin
    if (armed) begin
      if ($isunknown(dut.wordline)) fail(WORDLINE_UNKNOWN, $sformatf("wordline %h", dut.wordline));
      else if ($countones(dut.wordline) > 1)
        fail(WORDLINE_TWO, $sformatf("wordline %h", dut.wordline));
      else if (dut.wordline != 16'b0 && current_op != READ && current_op != WRITE)
        fail(WORDLINE_IN_IDLE, $sformatf("wordline %h", dut.wordline));
      else if (dut.wordline != 16'b0 && dut.wordline != (16'b1 << current_address))
        fail(WORDLINE_WRONG_ROW, $sformatf("wordline %h, address %h", dut.wordline,
                                           current_address));
    end
  end

  // Column control
  // The check waits for the end of the time step, because pre_n and the wordlines follow the
  // decoder enable through different numbers of assignments.
  // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is known, so the bits
  // are gathered into a vector first.
  logic [2:0] column_control;

  always @(dut.pre_n, dut.we_en, dut.sa_iso, dut.wordline) begin
    #0;
    column_control = {dut.pre_n, dut.we_en, dut.sa_iso};
    if (armed) begin
      if ($isunknown(column_control))
        fail(COLUMN_UNKNOWN, $sformatf("pre_n %b, we_en %b, sa_iso %b", dut.pre_n, dut.we_en,
                                       dut.sa_iso));
      else begin
        if (dut.wordline != 16'b0 && !dut.pre_n)
          fail(PRECHARGE_ON_ROW, $sformatf("wordline %h", dut.wordline));
        if (dut.we_en && current_op != WRITE)
          fail(DRIVE_OUTSIDE_WRITE, $sformatf("address %h", current_address));
        if (dut.we_en && !dut.pre_n)
          fail(DRIVE_AGAINST_PRECHARGE, $sformatf("address %h", current_address));
        if (dut.we_en && !dut.sa_iso)
          fail(DRIVE_NOT_ISOLATED, $sformatf("address %h", current_address));
      end
    end
  end

endmodule
