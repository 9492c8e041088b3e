// margin_cosim: yarrow_ctrl and the margin bench sequencer behind one input and one output vector

module margin_cosim (
  input  wire [2:0]  digital_in,
  output wire [25:0] digital_out
);

  // d_cosim lists a vector's bits from the highest index down
  wire        clk = digital_in[2];
  wire        q0  = digital_in[1];
  wire        qr  = digital_in[0];

  wire        rst_n, we, re, ready;
  wire [3:0]  addr;
  wire [15:0] din, dout;
  wire [4:0]  cal_code;
  wire        acc, rd, wr, rep, drep, lad_en, slp, hold;
  wire [3:0]  a;
  wire [15:0] d;
  wire [4:0]  code;
  wire        offset_gate;
  wire [9:0]  offset_level;

  // f1 is kept by the logic; f0 is taken as the second search ends and ready is raised
  reg  [5:0]  cal_f0;
  initial cal_f0 = 6'd0;
  always @(posedge clk)
    if (!control.ready && control.ready_next) cal_f0 <= control.found;

  margin_seq sequencer (
    .clk          (clk),
    .q0           (q0),
    .ready        (ready),
    .dout0        (dout[0]),
    .cal_code     (cal_code),
    .cal_f1       (control.found_high),
    .cal_f0       (cal_f0),
    .rst_n        (rst_n),
    .addr         (addr),
    .we           (we),
    .re           (re),
    .din          (din),
    .offset_gate  (offset_gate),
    .offset_level (offset_level)
  );

  // the bench holds column 0 and the replica only: the other latch outputs read 0
  yarrow_ctrl control (
    .clk      (clk),
    .rst_n    (rst_n),
    .sleep    (1'b0),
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
    .q        ({15'd0, q0}),
    .qr       (qr)
  );

  // the bench has one row and no latch of columns 1 to 15 that the logic reads
  wire        unused_outputs = &{1'b0, a, d[14:2], dout[15:1], lad_en};

  // column 0 takes d[0], columns 1 to 14 share d[1] (the words agree there), column 15 takes d[15];
  // lad_en is ~hold, made in the deck from the hold bridge with a kit inverter
  assign digital_out = {acc, rd, wr, rep, d[0], d[1], d[15], drep, code, slp, hold, offset_gate, offset_level};

endmodule
