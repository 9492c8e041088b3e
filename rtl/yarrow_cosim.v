// yarrow_cosim: yarrow_ctrl and its bench sequencer behind one input and one output vector

module yarrow_cosim (
  input  wire [21:0] digital_in,
  output wire [31:0] digital_out
);

  // d_cosim lists a vector's bits from the highest index down. The mode's third bit is the top one, so
  // that a 21-bit vector of the two-bit layout still reads modes 0 to 3.
  wire [2:0]  mode  = {digital_in[21], digital_in[18:17]};
  wire        clk   = digital_in[20];
  // bit 19 once carried a quarter-period clock; the decks tie it low and the sequencer reads no other clock
  /* verilator lint_off UNUSEDSIGNAL */
  wire        spare = digital_in[19];
  /* verilator lint_on UNUSEDSIGNAL */
  wire [15:0] q     = digital_in[16:1];
  wire        qr    = digital_in[0];

  wire        rst_n, sleep, we, re, ready;
  wire        offset_reads, offset_acc;
  wire [3:0]  addr;
  wire [15:0] din, dout;
  wire [4:0]  cal_code;
  wire        acc, rd, wr, rep, drep, slp, hold;
  // lad_en is ~hold: the decks make it from the hold bridge with a kit inverter, as synthesis does
  /* verilator lint_off UNUSEDSIGNAL */
  wire        lad_en;
  /* verilator lint_on UNUSEDSIGNAL */
  wire [3:0]  a;
  wire [15:0] d;
  wire [4:0]  code;

  macro_seq sequencer (
    .clk      (clk),
    .mode     (mode),
    .ready    (ready),
    .dout     (dout),
    .cal_code (cal_code),
    .rst_n    (rst_n),
    .sleep    (sleep),
    .addr     (addr),
    .we       (we),
    .re       (re),
    .din      (din),
    .offset_reads (offset_reads),
    .offset_acc   (offset_acc)
  );

  yarrow_ctrl control (
    .clk      (clk),
    .rst_n    (rst_n),
    .sleep    (sleep),
    .addr     (addr),
    .we       (we),
    .re       (re),
    .din      (din),
    .dout     (dout),
    .ready    (ready),
    .cal_code (cal_code),
    .acc      (acc),
    .a        (a),
    .rd       (rd),
    .wr       (wr),
    .rep      (rep),
    .d        (d),
    .drep     (drep),
    .code     (code),
    .lad_en   (lad_en),
    .slp      (slp),
    .hold     (hold),
    .q        (q),
    .qr       (qr)
  );

  // the calibration's two search results, printed once as the first calibration ends: f1 (the replica's 1)
  // is kept by the logic, f0 is the search result as ready is raised
  reg reported;
  initial reported = 1'b0;
  always @(posedge clk)
    if (!reported && !control.ready && control.ready_next) begin
      reported <= 1'b1;
      $display("cal_f1 = %0d", control.found_high);
      $display("cal_f0 = %0d", control.found);
    end

  // the sequencer's offset reads are replica reads; yarrow_ctrl is idle and ready meanwhile.
  // 32 bits at most (notes/cosim_vector_width.md): lad_en (~hold) is made in the decks from the hold bridge,
  // and ready stays inside, where the sequencer reads it.
  assign digital_out = {acc | offset_acc, a, rd | offset_reads, wr & ~offset_reads, rep | offset_reads,
                        d, drep, code, slp, hold};

endmodule
