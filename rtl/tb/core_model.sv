// core_model: behavioural yarrow_core for the logic benches

`timescale 1ns/1ps

module core_model (
  input  logic        acc,
  input  logic [3:0]  a,
  input  logic        rd,
  input  logic        wr,
  input  logic        rep,
  input  logic [15:0] d,
  input  logic        drep,
  input  logic [4:0]  code,
  input  logic        lad_en,
  input  logic        slp,
  input  logic        hold,
  output logic [15:0] q,
  output logic        qr
);

  // array and replica
  logic [15:0] mem [16];
  logic        replica = 1'b0;
  // replica read-back is 1 for code >= threshold (holding 1 or 0)
  int          threshold_high = 20;
  int          threshold_low  = 40;
  // q follows d instead of the array (the demo deck's stand-in)
  bit          loopback = 1'b0;

  // counts
  int array_writes = 0;
  int array_reads = 0;
  int replica_writes = 0;
  int replica_reads = 0;
  int moved_under_wordline = 0;
  int ladder_off_reads = 0;
  int unpowered_accesses = 0;     // acc with the periphery asleep (slp or hold high)
  int hold_without_slp = 0;       // hold low while slp is high: main header on, trickle off

  logic [3:0]  open_a;
  logic [15:0] open_d;
  logic        open_rd, open_wr, open_rep, open_drep;

  initial begin
    q  = 16'd0;
    qr = 1'b0;
    for (int i = 0; i < 16; i++) mem[i] = 16'h0000;
  end

  // the wordline opens 1 ns after acc (decoder) and senses 20 ns later
  always @(slp or hold)
    if (slp === 1'b1 && hold === 1'b0) hold_without_slp++;

  always @(posedge acc) begin
    if (slp !== 1'b0 || hold !== 1'b0) unpowered_accesses++;
    #1;
    open_a    = a;
    open_d    = d;
    open_rd   = rd;
    open_wr   = wr;
    open_rep  = rep;
    open_drep = drep;
    #19;
    if (open_rd && !open_rep) begin
      q = loopback ? d : mem[open_a];
      array_reads++;
    end
    if (open_rd && open_rep) begin
      if (!lad_en) ladder_off_reads++;
      qr = (int'(code) >= (replica ? threshold_high : threshold_low));
      replica_reads++;
    end
  end

  // the write lands when the wordline closes; its inputs must not have moved
  always @(negedge acc) begin
    if (a !== open_a || d !== open_d || wr !== open_wr || rd !== open_rd ||
        rep !== open_rep || drep !== open_drep)
      moved_under_wordline++;
    if (open_wr && !open_rep) begin
      mem[open_a] = open_d;
      array_writes++;
    end
    if (open_wr && open_rep) begin
      replica = open_drep;
      replica_writes++;
    end
  end

endmodule
