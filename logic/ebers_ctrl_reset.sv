// Reset test of the controller, from unknown, low and high inputs with the clock running or held
`timescale 1ns / 1ps

module ebers_ctrl_reset_case #(
    parameter logic LEVEL    = 1'bx,
    parameter bit   TOGGLING = 1'b1
) (
    output int unknown,
    output bit done
);

  // Pins
  logic        clk;
  logic        rst_n;
  logic        ce;
  logic        we;
  logic [3:0]  addr;
  logic [15:0] din;
  logic        lv_mode;
  logic [15:0] dout;

  // Controller alone
  logic [3:0]  addr_q;
  logic [15:0] din_q;
  logic        wl_en;
  logic        pre_n;
  logic        read_q;
  logic        sa_iso;
  logic        we_en;
  logic        rwl;
  logic        rbl_done;

  ebers_ctrl controller (
      .clk     (clk),
      .rst_n   (rst_n),
      .ce      (ce),
      .we      (we),
      .addr    (addr),
      .din     (din),
      .rwl     (rwl),
      .rbl_done(rbl_done),
      .addr_q  (addr_q),
      .din_q   (din_q),
      .wl_en   (wl_en),
      .pre_n   (pre_n),
      .read_q  (read_q),
      .sa_iso  (sa_iso),
      .we_en   (we_en)
  );

  // Macro model on the same pins, for dout
  ebers_model macro (
      .clk    (clk),
      .rst_n  (rst_n),
      .ce     (ce),
      .we     (we),
      .addr   (addr),
      .din    (din),
      .lv_mode(lv_mode),
      .dout   (dout)
  );

  // Decoder and replica loop
  // rwl and rbl_done are the controller's own wl_en come back through the decoder and replica,
  // so they are forced only until the loop is closed, midway through the reset.
  logic loop_closed;
  logic rwl_forced;
  logic rbl_done_forced;
  logic rwl_loop;
  logic rbl_done_loop;

  initial begin
    loop_closed   = 1'b0;
    rwl_loop      = 1'b0;
    rbl_done_loop = 1'b0;
  end

  always @(wl_en) rwl_loop <= #0.5 wl_en;
  always @(rwl_loop) rbl_done_loop <= #0.4 rwl_loop;

  assign rwl      = loop_closed ? rwl_loop : rwl_forced;
  assign rbl_done = loop_closed ? rbl_done_loop : rbl_done_forced;

  // Free-running or held inputs
  // The toggling clock rises at 6 ns and every 10 ns after, and stops at 103.5 ns, so no edge
  // falls near the release at 102.5 ns. From 104 ns every case gets the same two clock cycles.
  bit free_running;

  initial begin
    free_running = 1'b0;
    #1;
    if (TOGGLING) begin
      free_running    = 1'b1;
      clk             = 1'b0;
      rwl_forced      = 1'b1;
      rbl_done_forced = 1'b0;
      fork
        forever begin
          #5;
          if (!free_running) break;
          clk = ~clk;
        end
        forever begin
          #3.5;
          if (!free_running) break;
          rwl_forced = ~rwl_forced;
        end
        forever begin
          #2.5;
          if (!free_running) break;
          rbl_done_forced = ~rbl_done_forced;
        end
      join_none
    end else begin
      clk             = LEVEL;
      rwl_forced      = LEVEL;
      rbl_done_forced = LEVEL;
    end
  end

  // An output at the wrong level counts as well, in reset and in the first read and write.
  function automatic void count(input string name, input logic [15:0] value,
                                input logic [15:0] expected, input string when);
    if ($isunknown(value)) begin
      unknown++;
      $display("level %b, clock %0s: %0s unknown %0s", LEVEL, TOGGLING ? "toggling" : "held",
               name, when);
    end else if (value !== expected) begin
      unknown++;
      $display("level %b, clock %0s: %0s is %0h %0s, not %0h", LEVEL,
               TOGGLING ? "toggling" : "held", name, value, when, expected);
    end
  endfunction

  task automatic count_control(input logic [4:0] expected, input string when);
    count("wl_en", wl_en, expected[4], when);
    count("pre_n", pre_n, expected[3], when);
    count("read_q", read_q, expected[2], when);
    count("sa_iso", sa_iso, expected[1], when);
    count("we_en", we_en, expected[0], when);
  endtask

  // Sequence
  initial begin
    unknown = 0;
    done    = 1'b0;

    // every pin X at time zero, then at its level
    #1;
    rst_n   = LEVEL;
    ce      = LEVEL;
    we      = LEVEL;
    addr    = {4{LEVEL}};
    din     = {16{LEVEL}};
    lv_mode = LEVEL;

    #39 rst_n = 1'b0;
    #20 count("dout", dout, 16'b0, "in reset");
    #10 loop_closed = 1'b1;
    #20 count("dout", dout, 16'b0, "in reset");

    // release, check before any clock edge
    #12.5 rst_n = 1'b1;
    #1;
    count_control(5'b00000, "after reset");
    count("dout", dout, 16'b0, "after reset");
    free_running = 1'b0;

    // a read and a write with defined inputs
    // addr_q and din_q have no reset, so they are checked once a clock has loaded them.
    #0.5;
    clk     = 1'b0;
    lv_mode = 1'b0;
    ce      = 1'b1;
    we      = 1'b0;
    addr    = 4'h9;
    din     = 16'h1234;
    #2 clk = 1'b1;
    #0.3 count_control(5'b11100, "early in a read");
    count("addr_q", addr_q, 4'h9, "in a read");
    #1.2;
    we   = 1'b1;
    addr = 4'h6;
    din  = 16'hc3a5;
    #0.5 count_control(5'b00100, "late in a read");
    #3 clk = 1'b0;
    #5 clk = 1'b1;
    #0.3 count_control(5'b11011, "early in a write");
    count("addr_q", addr_q, 4'h6, "in a write");
    count("din_q", din_q, 16'hc3a5, "in a write");
    #1.7 count_control(5'b11011, "late in a write");
    #3 clk = 1'b0;

    done = 1'b1;
  end

endmodule

module ebers_ctrl_reset;

  localparam int CASES = 6;

  int unknown[CASES];
  bit done[CASES];

  ebers_ctrl_reset_case #(.LEVEL(1'bx), .TOGGLING(1'b1)) unknown_toggling (unknown[0], done[0]);
  ebers_ctrl_reset_case #(.LEVEL(1'bx), .TOGGLING(1'b0)) unknown_held (unknown[1], done[1]);
  ebers_ctrl_reset_case #(.LEVEL(1'b0), .TOGGLING(1'b1)) low_toggling (unknown[2], done[2]);
  ebers_ctrl_reset_case #(.LEVEL(1'b0), .TOGGLING(1'b0)) low_held (unknown[3], done[3]);
  ebers_ctrl_reset_case #(.LEVEL(1'b1), .TOGGLING(1'b1)) high_toggling (unknown[4], done[4]);
  ebers_ctrl_reset_case #(.LEVEL(1'b1), .TOGGLING(1'b0)) high_held (unknown[5], done[5]);

  int unknown_total;

  initial begin
    #200;
    unknown_total = 0;
    for (int index = 0; index < CASES; index++) begin
      if (!done[index]) $fatal(1, "reset test: case %0d did not finish", index);
      unknown_total += unknown[index];
    end
    $display("%0d cases: inputs unknown, low and high, clock toggling and held", CASES);
    $display("unknown_outputs = %0d", unknown_total);
    $finish(0);
  end

endmodule
