// Read testbench of the model: the transistor read testbench's sequence and clock
`timescale 1ns / 1ps

module ebers_model_read;

  real period_ns;
  real high_ns;
  real hold_ns;
  real mode;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  logic        lv_mode;
  logic [15:0] dout;

  ebers_model macro (.*);

  int errors = 0;
  real access = 0;
  real split = 1.0e6;

  task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                       input logic [15:0] data);
    #(hold_ns);
    ce   = enable;
    we   = write;
    addr = address;
    din  = data;
    #(high_ns - hold_ns) clk = 1'b0;
    #(period_ns - high_ns) clk = 1'b1;
  endtask

  // read of the word in the cycle just ended, checked before the next edge
  task automatic check(input logic [15:0] expected, input logic far);
    if (dout !== expected) begin
      errors++;
      $display("read of %h gave %h at %0t", expected, dout, $realtime);
    end
    if (far && macro.access_ns > access) access = macro.access_ns;
    if (far && macro.split_mv < split) split = macro.split_mv;
  endtask

  initial begin
    if (!$value$plusargs("lv_mode=%f", mode)) $fatal(1, "lv_mode missing");
    lv_mode   = mode > 0.5;
    period_ns = lv_mode ? 25.0 : 10.0;
    high_ns   = lv_mode ? 12.0 : 5.0;
    hold_ns   = lv_mode ? 1.5 : 1.0;

    // reset, two cycles
    #(period_ns) clk = 1'b1;
    cycle(0, 0, 0, 0);
    rst_n = 1'b1;

    // far word 15 after word 0 with inverse data, both polarities
    for (int pass = 0; pass < 2; pass++) begin
      logic [15:0] data;
      data = pass ? 16'haaaa : 16'h5555;
      cycle(1, 1, 15, data);
      cycle(1, 1, 0, ~data);
      cycle(1, 0, 0, 0);
      cycle(1, 0, 15, 0);
      check(~data, 0);
      cycle(0, 0, 0, 0);
      check(data, 1);
    end

    $display("access_ns = %.4f", access);
    $display("split_mv = %.1f", split);
    $display("read_errors = %0d", errors + macro.mode_mismatches);
    $finish;
  end

endmodule
