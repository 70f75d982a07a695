// The controller registers address and data on every rising clock edge and times one access
// in each enabled cycle. An access flips a start toggle, and its difference to a falling-edge
// copy opens a window for the clock-high phase. A read closes the wordline once the replica bit
// line has fired, while a write keeps it open for the whole window. The sense enable itself is
// rbl_done gated by read_q in the column control driver. Precharge stays off until the dummy
// wordline has fallen again.
module ebers_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        rwl,
    input  logic        rbl_done,
    output logic [3:0]  addr_q,
    output logic [15:0] din_q,
    output logic        wl_en,
    output logic        pre_n,
    output logic        read_q,
    output logic        sa_iso,
    output logic        we_en
);

  logic write_q;
  logic start_t;
  logic stop_t;
  logic done_t;
  logic window;
  logic pending;
  logic write_enable;
  logic data_clk;
  logic clock;

  // Clock root
  // One kit clock buffer drives every flop and the clock gate. The flow keeps it and builds
  // no tree behind it, since a tree of two levels costs a read more than it saves in skew
  // over a block 40 um wide. At the 8x size the flops see the clock early enough that the
  // inputs' hold needs one delay buffer instead of 17 at the 4x size.
  sky130_fd_sc_hd__clkbuf_8 clock_root (
      .A(clk),
      .X(clock)
  );

  // Address
  always_ff @(posedge clock) begin
    addr_q <= addr;
  end

  // Data, clocked only in write cycles
  // The 16 data flops are most of the clock load, so a kit clock gate drives their clock in
  // write cycles alone, saving about 0.7 pJ in every read. Its strong output keeps the data
  // clock within about 0.3 ns of the address clock at 1.62 V, which sets the input hold time.
  assign write_enable = ce & we;

  sky130_fd_sc_hd__dlclkp_4 data_gate (
      .CLK (clock),
      .GATE(write_enable),
      .GCLK(data_clk)
  );

  always_ff @(posedge data_clk) begin
    din_q <= din;
  end

  // Access start
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      read_q  <= 1'b0;
      write_q <= 1'b0;
      start_t <= 1'b0;
    end else begin
      read_q  <= ce & ~we;
      write_q <= ce & we;
      start_t <= start_t ^ ce;
    end
  end

  // End of the clock-high phase
  always_ff @(negedge clock or negedge rst_n) begin
    if (!rst_n) stop_t <= 1'b0;
    else        stop_t <= start_t;
  end

  // Replica fired
  always_ff @(posedge rbl_done or negedge rst_n) begin
    if (!rst_n) done_t <= 1'b0;
    else        done_t <= start_t;
  end

  // Wordline and column control
  // The wordline is decoded from the start toggle and never from the clock, so it cannot
  // reach the array ahead of addr_q.
  assign window  = start_t ^ stop_t;
  assign pending = start_t ^ done_t;
  assign wl_en   = window & (write_q | pending);
  assign sa_iso  = write_q;
  assign we_en   = write_q & (wl_en | rwl);

  // Precharge is active low, so pre_n goes high with the wordline and falls only after the
  // dummy wordline has come down.
  assign pre_n   = wl_en | rwl;

endmodule
