// active_seq: core access logic of the active bench

module active_seq (
  input  logic        clk,
  input  logic [15:0] q,
  output logic        acc,
  output logic [3:0]  a,
  output logic        rd,
  output logic        wr,
  output logic        rep,
  output logic [15:0] d,
  output logic        drep,
  output logic [4:0]  code,
  output logic        lad_en,
  output logic        read_error
);

  // the deck times its current window from these two numbers
  localparam int          FIRST_ACCESS = 2;      // index of the rising edge of the first access
  localparam int          ACCESSES     = 16;
  localparam int          REPORT_EDGE  = FIRST_ACCESS + ACCESSES + 1;
  // mid-range reference, the code that calibration gives at tt (vref 1.35 V at 1.8 V)
  localparam logic [4:0]  CODE_SET     = 5'd16;
  localparam logic [15:0] LFSR_START   = 16'hACE1;

  function automatic logic [15:0] lfsr_step(input logic [15:0] value);
    return {1'b0, value[15:1]} ^ (value[0] ? 16'hB400 : 16'h0000);
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] value);
    ones = 5'd0;
    for (int i = 0; i < 16; i++) ones = ones + {4'd0, value[i]};
  endfunction

  logic [15:0] model [16];
  logic [15:0] lfsr;
  logic [31:0] cycle;          // rising edges seen so far
  logic [31:0] step;
  logic        check_pending;
  logic [15:0] check_expect;
  logic [31:0] wrong_bits;
  logic [31:0] bits_read;
  logic        access_next;
  logic        gate_latched;

  // The array starts as the 16-word LFSR fill (benches/active_start.sp, written by scripts/array_start.py from the
  // same LFSR). The operating point sees every output low; these values reach the core as the run starts, so
  // the ladder is on with the code set two clocks before the first access. The other core lines start as
  // yarrow_ctrl leaves them after a calibration.
  initial begin
    lfsr = LFSR_START;
    for (int i = 0; i < 16; i++) begin
      model[i] = lfsr;
      lfsr     = lfsr_step(lfsr);
    end
    cycle         = 32'd0;
    check_pending = 1'b0;
    check_expect  = 16'd0;
    wrong_bits    = 32'd0;
    bits_read     = 32'd0;
    gate_latched  = 1'b0;
    a      = 4'd0;
    rd     = 1'b1;
    wr     = 1'b0;
    rep    = 1'b1;
    d      = 16'd0;
    drep   = 1'b0;
    code   = CODE_SET;
    lad_en = 1'b1;
  end

  assign step        = cycle - 32'(FIRST_ACCESS);
  assign access_next = cycle >= 32'(FIRST_ACCESS) && cycle < 32'(FIRST_ACCESS + ACCESSES);

  // Alternate a write and a read at every edge of the window, with the addresses and data of the macro
  // sequencer's active window. Core lines load at the edge that starts the access, as in yarrow_ctrl.
  always @(posedge clk) begin
    cycle         <= cycle + 32'd1;
    check_pending <= 1'b0;

    // latch outputs of a read hold from its sense instant to the next read
    if (check_pending) begin
      wrong_bits <= wrong_bits + {27'd0, ones(q ^ check_expect)};
      bits_read  <= bits_read + 32'd16;
    end

    if (access_next) begin
      rep <= 1'b0;
      if (step[0]) begin
        a             <= 4'(step * 7);
        rd            <= 1'b1;
        wr            <= 1'b0;
        check_pending <= 1'b1;
        check_expect  <= model[4'(step * 7)];
      end else begin
        a                   <= 4'(step * 5 + 3);
        rd                  <= 1'b0;
        wr                  <= 1'b1;
        d                   <= lfsr;
        model[4'(step * 5 + 3)] <= lfsr;
        lfsr                <= lfsr_step(lfsr);
      end
    end

    if (cycle == 32'(REPORT_EDGE)) begin
      $display("active_bits_read = %0d", bits_read);
      $display("active_wrong_bits = %0d", wrong_bits);
    end
  end

  // access strobe: clk gated by an enable taken while clk is low, as in yarrow_ctrl
  always_latch
    if (!clk) gate_latched = access_next;

  assign acc        = clk & gate_latched;
  assign read_error = wrong_bits != 32'd0;

endmodule
