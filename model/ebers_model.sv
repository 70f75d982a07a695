// Real-number model of the EBERS macro. The controller is the RTL itself, and the analog blocks are
// delays and a bit-line ramp, each taken from a block run at one corner and mode and passed in as
// plusargs. A read is right only if the bit line has split far enough when sae rises, so a slow
// cell or an early sense enable gives an unknown word, not just a late one.
`timescale 1ns / 1ps

module ebers_model (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        lv_mode,
    output logic [15:0] dout
);

  // Stage values from the block runs
  real clock_ns;           // clock pin to wl_en, through the clock buffer, flops and toggle logic
  real insertion_ns;       // clock pin to the flops' clock, through the clock buffer
  real address_ns;         // addr_q to a row's select rising, through the predecode
  real address_fall_ns;    // addr_q to the old row's select falling
  real decoder_ns;         // wl_en to the dummy wordline rwl, through the dummy predecode and row
  real replica_ns;         // rwl to rbl_done
  real sense_enable_ns;    // rbl_done to sae, control driver into 16 sense amplifiers
  real output_ns;          // sae to dout, sense latch, output latch and buffer into its load
  real cell_current_ua;    // read current of one cell into a bit line held at VDD
  real bitline_ff;         // bit-line capacitance, cells, periphery and wire
  real isolation_split_mv; // largest split the PMOS isolation passes to the latch inputs
  real sense_split_mv;     // least split at the latch inputs taken to resolve
  real block_lv_mode;      // mode of the block runs

  initial begin
    if (!$value$plusargs("clock_ns=%f", clock_ns)) $fatal(1, "model: clock_ns missing");
    if (!$value$plusargs("insertion_ns=%f", insertion_ns)) $fatal(1, "model: insertion_ns missing");
    if (!$value$plusargs("address_ns=%f", address_ns)) $fatal(1, "model: address_ns missing");
    if (!$value$plusargs("address_fall_ns=%f", address_fall_ns))
      $fatal(1, "model: address_fall_ns missing");
    if (!$value$plusargs("decoder_ns=%f", decoder_ns)) $fatal(1, "model: decoder_ns missing");
    if (!$value$plusargs("replica_ns=%f", replica_ns)) $fatal(1, "model: replica_ns missing");
    if (!$value$plusargs("sense_enable_ns=%f", sense_enable_ns))
      $fatal(1, "model: sense_enable_ns missing");
    if (!$value$plusargs("output_ns=%f", output_ns)) $fatal(1, "model: output_ns missing");
    if (!$value$plusargs("cell_current_ua=%f", cell_current_ua))
      $fatal(1, "model: cell_current_ua missing");
    if (!$value$plusargs("bitline_ff=%f", bitline_ff)) $fatal(1, "model: bitline_ff missing");
    if (!$value$plusargs("isolation_split_mv=%f", isolation_split_mv))
      $fatal(1, "model: isolation_split_mv missing");
    if (!$value$plusargs("sense_split_mv=%f", sense_split_mv))
      $fatal(1, "model: sense_split_mv missing");
    if (!$value$plusargs("lv_mode=%f", block_lv_mode)) $fatal(1, "model: lv_mode missing");
    if (clock_ns <= 0 || insertion_ns <= 0 || address_ns <= 0 || address_fall_ns <= 0 ||
        decoder_ns <= 0 || replica_ns <= 0 || sense_enable_ns <= 0 || output_ns <= 0 ||
        cell_current_ua <= 0 || bitline_ff <= 0 || isolation_split_mv <= 0)
      $fatal(1, "model: every stage value must be positive");
    if (insertion_ns > clock_ns) $fatal(1, "model: insertion_ns exceeds clock_ns");
  end

  // Clock stage
  // The RTL switches at its clock edge, so the clock stage is put ahead of it as a transport delay
  // on the clock and on every synchronous input alike. The inputs are then sampled exactly as at
  // the pin, and wl_en rises clock_ns after the pin's edge, while rwl and rbl_done act on the
  // controller at once. rst_n reaches the flops' clears without a buffer, while their clock
  // comes through the clock buffer, so rst_n is delayed by the clock stage less the buffer's
  // insertion delay. Its release then keeps its distance to the flops' clock edge.
  logic        clock_late;
  logic        rst_n_late;
  logic        ce_late;
  logic        we_late;
  logic [3:0]  addr_late;
  logic [15:0] din_late;

  // levels held from time 0 raise no event, so they are copied once
  initial begin
    #0;
    clock_late = clk;
    rst_n_late = rst_n;
    ce_late    = ce;
    we_late    = we;
    addr_late  = addr;
    din_late   = din;
  end

  always @(clk)   clock_late <= #(clock_ns) clk;
  always @(rst_n) rst_n_late <= #(clock_ns - insertion_ns) rst_n;
  always @(ce)    ce_late    <= #(clock_ns) ce;
  always @(we)    we_late    <= #(clock_ns) we;
  always @(addr)  addr_late  <= #(clock_ns) addr;
  always @(din)   din_late   <= #(clock_ns) din;

  // Controller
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
      .clk     (clock_late),
      .rst_n   (rst_n_late),
      .ce      (ce_late),
      .we      (we_late),
      .addr    (addr_late),
      .din     (din_late),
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

  // Decoder
  // Each row's select follows addr_q after the predecode, the enable after the longer dummy
  // predecode. The dummy row rwl is the enable itself, at the wordlines' time.
  logic [15:0] select;
  logic        enable;
  logic [15:0] wordline;

  initial begin
    select = '0;
    enable = 1'b0;
  end

  // A row's select rises and falls after its own delays, so two rows can overlap when the
  // enable is high across an address change.
  always @(addr_q) begin
    for (int row = 0; row < 16; row++) begin
      if (addr_q === 4'(row)) select[row] <= #(address_ns) 1'b1;
      else if ($isunknown(addr_q)) select[row] <= #(address_ns) 1'bx;
      else select[row] <= #(address_fall_ns) 1'b0;
    end
  end
  always @(wl_en)  enable <= #(decoder_ns) wl_en;

  assign wordline = enable ? select : 16'b0;
  assign rwl      = enable;

  // Replica and sense enable
  logic sae;

  initial begin
    rbl_done = 1'b0;
    sae      = 1'b0;
  end

  always @(rwl)                rbl_done <= #(replica_ns) rwl;
  always @(rbl_done, read_q)   sae      <= #(sense_enable_ns) (rbl_done & read_q);

  // Array
  logic [15:0] memory [16];
  logic [15:0] rows_open;
  realtime     wordline_rise;
  realtime     wordline_fall;
  realtime     clock_edge;
  realtime     access_edge;
  realtime     sense_time;
  real         split_mv;
  real         access_ns;
  logic [15:0] sensed;
  logic [15:0] latched;
  int          read_number;

  initial begin
    for (int row = 0; row < 16; row++) memory[row] = 'x;
    rows_open     = '0;
    wordline_rise = 0;
    wordline_fall = 0;
    clock_edge    = 0;
    access_edge   = 0;
    split_mv      = 0;
    access_ns     = 0;
    latched       = 'x;
    read_number   = 0;
  end

  // The stage values hold for one mode. An access with the pin in the other mode is counted,
  // and a bench fails on any.
  int mode_mismatches = 0;

  always @(posedge clk) begin
    clock_edge = $realtime;
    if (rst_n === 1'b1 && ce === 1'b1 && lv_mode !== (block_lv_mode > 0.5)) begin
      if (mode_mismatches == 0)
        $display("model: lv_mode pin %b against stage values of lv_mode %0.0f at %0t", lv_mode,
                 block_lv_mode, $realtime);
      mode_mismatches++;
    end
  end

  // rows that have opened onto the bit lines since the enable rose, and the edge that
  // launched the access
  always @(posedge enable) begin
    wordline_rise = $realtime;
    access_edge   = clock_edge;
    rows_open     = select;
  end
  always @(negedge enable) wordline_fall = $realtime;
  always @(wordline) rows_open = rows_open | wordline;

  // write: the driven bit lines overwrite every open row
  always @(we_en, wordline, din_q) begin
    if (we_en) begin
      for (int row = 0; row < 16; row++) begin
        if (wordline[row]) memory[row] = din_q;
      end
    end
  end

  // read
  // The bit line falls at the cell current into its capacitance while the row is open,
  // mV = uA * ns / fF * 1e3. The latch inputs follow it up to the isolation's limit.
  always @(posedge sae) begin
    sense_time = $realtime;
    if (enable) split_mv = cell_current_ua * (sense_time - wordline_rise) / bitline_ff * 1.0e3;
    else if (wordline_fall > wordline_rise)
      split_mv = cell_current_ua * (wordline_fall - wordline_rise) / bitline_ff * 1.0e3;
    else split_mv = 0;
    if (split_mv > isolation_split_mv) split_mv = isolation_split_mv;

    // two rows on one bit line, the amplifiers isolated, or too little split, read as unknown
    sensed = 'x;
    for (int row = 0; row < 16; row++) begin
      if (rows_open == (16'b1 << row) && sa_iso === 1'b0 && split_mv >= sense_split_mv)
        sensed = memory[row];
    end
    read_number++;
    fork
      settle(sensed, read_number, sense_time, access_edge);
    join_none
  end

  // Output latch
  // A reset cancels a read still in flight, as rst_n holds the latch at 0.
  initial #0 if (rst_n !== 1'b1) latched = 16'b0;

  always @(rst_n) begin
    if (rst_n !== 1'b1) begin
      latched = 16'b0;
      read_number++;
    end
  end

  task automatic settle(input logic [15:0] word, input int number, input realtime sensed_at,
                       input realtime launched_at);
    #(output_ns);
    if (rst_n && number == read_number) begin
      latched   = word;
      access_ns = sensed_at + output_ns - launched_at;
    end
  endtask

  assign dout = rst_n ? latched : 16'b0;

endmodule
