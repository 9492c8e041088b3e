// active_cosim: the active bench's access logic behind one input and one output vector

module active_cosim (
  input  wire [17:0] digital_in,
  output wire [31:0] digital_out
);

  // d_cosim lists a vector's bits from the highest index down
  wire        clk = digital_in[17];
  wire [15:0] q   = digital_in[16:1];

  // the replica is not read here; its latch output still reaches the logic's input buffer as a load
  /* verilator lint_off UNUSEDSIGNAL */
  wire        qr  = digital_in[0];
  /* verilator lint_on UNUSEDSIGNAL */

  wire        acc, rd, wr, rep, drep, lad_en, read_error;
  wire [3:0]  a;
  wire [15:0] d;
  wire [4:0]  code;

  // yarrow_ctrl serves accesses only after a calibration, so this sequencer drives the core's pins itself
  active_seq sequencer (
    .clk        (clk),
    .q          (q),
    .acc        (acc),
    .a          (a),
    .rd         (rd),
    .wr         (wr),
    .rep        (rep),
    .d          (d),
    .drep       (drep),
    .code       (code),
    .lad_en     (lad_en),
    .read_error (read_error)
  );

  assign digital_out = {acc, a, rd, wr, rep, d, drep, code, lad_en, read_error};

endmodule
