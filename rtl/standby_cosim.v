// standby_cosim: yarrow_ctrl held asleep for the standby bench

module standby_cosim (
  input  wire [19:0] digital_in,
  output wire [31:0] digital_out
);

  // d_cosim lists a vector's bits from the highest index down
  wire        rst_n = digital_in[19];
  wire        sleep = digital_in[18];
  wire        clk   = digital_in[17];
  wire [15:0] q     = digital_in[16:1];
  wire        qr    = digital_in[0];

  wire        acc, rd, wr, rep, drep, slp, hold;
  wire [3:0]  a;
  wire [15:0] d;
  wire [4:0]  code;

  // dout, cal_code and ready stay cleared while rst_n is low; lad_en is ~hold, made in the deck
  /* verilator lint_off UNUSEDSIGNAL */
  wire        lad_en, ready;
  wire [15:0] dout;
  wire [4:0]  cal_code;
  /* verilator lint_on UNUSEDSIGNAL */

  // The deck ties rst_n low and sleep high. yarrow_ctrl looks at sleep only once it serves, so after a
  // reset release it would calibrate first (ladder on, replica written and read) even with sleep high.
  // Held in reset it has the ladder off, the periphery asleep (slp and hold high) and its clock gate closed
  // from the first rising edge.
  yarrow_ctrl control (
    .clk      (clk),
    .rst_n    (rst_n),
    .sleep    (sleep),
    .addr     (4'd0),
    .we       (1'b0),
    .re       (1'b0),
    .din      (16'd0),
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

  assign digital_out = {acc, a, rd, wr, rep, d, drep, code, slp, hold};

endmodule
