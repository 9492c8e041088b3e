// tb_macro_seq: the co-simulation top and its sequencer against a behavioural core

`timescale 1ns/1ps

module tb_macro_seq;

  localparam real PERIOD = 100.0;

  logic        clk = 1'b0;
  logic        clk_q = 1'b0;
  logic [2:0]  mode = 3'd0;
  logic [15:0] q;
  logic        qr;
  logic [31:0] digital_out;
  int          mode_value = 0;
  int          timeout_clocks = 600;

  yarrow_cosim top (
    .digital_in ({mode[2], clk, clk_q, mode[1:0], q, qr}),
    .digital_out(digital_out)
  );

  // the same bit order as the d_cosim instance in the decks
  wire        acc    = digital_out[31];
  wire [3:0]  a      = digital_out[30:27];
  wire        rd     = digital_out[26];
  wire        wr     = digital_out[25];
  wire        rep    = digital_out[24];
  wire [15:0] d      = digital_out[23:8];
  wire        drep   = digital_out[7];
  wire [4:0]  code   = digital_out[6:2];
  wire        slp    = digital_out[1];
  wire        hold   = digital_out[0];
  // the decks make lad_en from the hold bridge with a kit inverter
  wire        lad_en = ~hold;

  core_model core (
    .acc(acc), .a(a), .rd(rd), .wr(wr), .rep(rep), .d(d), .drep(drep),
    .code(code), .lad_en(lad_en), .slp(slp), .hold(hold), .q(q), .qr(qr)
  );

  always #(PERIOD / 2) clk = ~clk;

  initial begin
    #(PERIOD / 4);
    forever #(PERIOD / 2) clk_q = ~clk_q;
  end

  initial begin
    if ($value$plusargs("mode=%d", mode_value)) mode = 3'(mode_value);
    if ($test$plusargs("loopback")) core.loopback = 1'b1;
    if (!$value$plusargs("threshold=%d", core.threshold_high)) core.threshold_high = 20;
    core.threshold_low = 40;
    // wake: the deck's start (benches/wake_start.sp) holds the checkerboard, 0xAAAA in even rows and 0x5555
    // in odd rows, and no write comes before the reads; the behavioural array starts the same way
    if (mode == 3'd5)
      for (int row = 0; row < 16; row++) core.mem[row] = (row % 2 == 0) ? 16'hAAAA : 16'h5555;
    // clock edges at 50 ns + 100 ns * n, as in the decks
    repeat (timeout_clocks) @(posedge clk);
    $display("timeout");
    $finish;
  end

  always @(posedge clk)
    if (top.sequencer.phase == top.sequencer.IDLE) begin
      $display("array_writes = %0d", core.array_writes);
      $display("moved_under_wordline = %0d", core.moved_under_wordline);
      $display("unpowered_accesses = %0d", core.unpowered_accesses);
      $finish;
    end

endmodule
