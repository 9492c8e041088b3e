// margin_seq: bench sequencer of the margin bench

module margin_seq (
  input  logic        clk,
  input  logic        q0,             // column 0's latch, sampled half a clock after each offset read
  input  logic        ready,
  input  logic        dout0,          // column 0's bit of the logic's read data
  input  logic [4:0]  cal_code,
  input  logic [5:0]  cal_f1,
  input  logic [5:0]  cal_f0,
  output logic        rst_n,
  output logic [3:0]  addr,
  output logic        we,
  output logic        re,
  output logic [15:0] din,
  output logic        offset_gate,    // lets the bench's gate drive column 0's read bitline in a read
  output logic [9:0]  offset_level    // the bench's offset source, VDD x offset_level / 1024
);

  localparam int         RESET_CLOCKS   = 3;
  // the words start at a fixed edge, so the deck's run length does not depend on the calibration
  localparam int         WORDS_START    = 36;
  localparam logic [3:0] ROW            = 4'd5;
  localparam logic [15:0] WORD_ONES     = 16'hFFFF;
  localparam logic [15:0] WORD_ONE_HOT  = 16'h8000;
  // offset search: 7 reads, first at the tap's own level, then steps of 32 down to 1 unit
  localparam int         OFFSET_READS   = 7;
  localparam logic [9:0] OFFSET_IDLE    = 10'd768;   // tap 16

  typedef enum logic [3:0] {
    RESET_HOLD,
    CALIBRATE,
    WAIT_WORDS,
    WRITE_ONES,
    READ_ONES,
    WRITE_ONE_HOT,
    READ_ONE_HOT,
    OFFSET,
    FINISH,
    IDLE
  } phase_t;

  phase_t      phase;
  logic [31:0] cycle;          // index of the current rising edge, first is 0
  logic [3:0]  step_count;
  logic [7:0]  release_count;
  logic        reset_hold;

  // column 0's bit of each read: issued, loaded into dout, compared
  logic        issued;
  logic        issued_bit;
  logic        sampled;
  logic        sampled_bit;
  logic        loaded;
  logic        loaded_bit;
  logic [3:0]  wrong_reads;
  logic [3:0]  checked_reads;

  // offset search state
  logic        trial_request;  // the request of this cycle is for an offset read
  logic        trial_read;     // the access of this cycle is an offset read
  logic [3:0]  trials;
  logic signed [7:0] trial;    // offset_level less the tap's level, in units
  logic [6:0]  trial_step;
  logic [9:0]  tap_level;
  logic        centred;

  initial begin
    phase = RESET_HOLD;
    cycle = 32'd0;
    step_count = 4'd0;
    release_count = 8'd0;
    reset_hold = 1'b1;
    issued = 1'b0;
    issued_bit = 1'b0;
    sampled = 1'b0;
    sampled_bit = 1'b0;
    loaded = 1'b0;
    loaded_bit = 1'b0;
    wrong_reads = 4'd0;
    checked_reads = 4'd0;
    trial_request = 1'b0;
    trial_read = 1'b0;
    trials = 4'd0;
    trial = 8'sd0;
    trial_step = 7'd32;
    tap_level = OFFSET_IDLE;
    centred = 1'b0;
    rst_n = 1'b0;
    addr = ROW;
    we = 1'b0;
    re = 1'b0;
    din = 16'd0;
    offset_gate = 1'b0;
    offset_level = OFFSET_IDLE;
  end

  // a latch that reads 1 saw the bitline under its threshold, so the next read is higher
  logic signed [7:0] next_trial;
  assign next_trial = q0 ? trial + 8'(trial_step) : trial - 8'(trial_step);

  // the source's code for a trial, held inside its range
  function automatic logic [9:0] level(input logic [9:0] tap, input logic signed [7:0] offset);
    logic signed [11:0] sum;
    sum = $signed({2'b00, tap}) + 12'(offset);
    if (sum < 12'sd0)        return 10'd0;
    else if (sum > 12'sd1023) return 10'd1023;
    else                    return sum[9:0];
  endfunction

  // release reset half a clock after a rising edge, while clk is low
  always @(negedge clk)
    rst_n <= ~reset_hold;

  // decide each offset read half a clock after its edge and set the source for the next
  always @(negedge clk)
    if (trial_read) begin
      trials       <= trials + 4'd1;
      trial        <= next_trial;
      offset_level <= level(tap_level, next_trial);
      trial_step   <= trial_step >> 1;
    end else if (ready && !centred) begin
      // centre the source on the calibrated tap, (32 + code) / 64 of the supply
      tap_level    <= ({5'd0, cal_code} + 10'd32) << 4;
      offset_level <= ({5'd0, cal_code} + 10'd32) << 4;
      centred      <= 1'b1;
    end

  always @(posedge clk) begin
    cycle      <= cycle + 32'd1;
    we         <= 1'b0;
    re         <= 1'b0;
    issued        <= 1'b0;
    trial_request <= 1'b0;
    // the gate is on in exactly the cycles whose access is an offset read
    trial_read    <= trial_request;
    offset_gate   <= trial_request;

    // a request is taken at the next edge, and dout holds its word from the edge after
    sampled     <= issued;
    sampled_bit <= issued_bit;
    loaded      <= sampled;
    loaded_bit  <= sampled_bit;
    if (loaded) begin
      checked_reads <= checked_reads + 4'd1;
      if (dout0 != loaded_bit) wrong_reads <= wrong_reads + 4'd1;
    end

    case (phase)
      RESET_HOLD: begin
        step_count <= step_count + 4'd1;
        if (step_count == 4'(RESET_CLOCKS - 1)) begin
          reset_hold <= 1'b0;
          phase      <= CALIBRATE;
        end
      end

      // counts from the first rising edge after rst_n rose
      CALIBRATE: begin
        if (!ready) release_count <= release_count + 8'd1;
        if (ready) begin
          phase <= WAIT_WORDS;
        end else if (cycle >= 32'(WORDS_START - 1)) begin
          phase <= FINISH;
        end
      end

      WAIT_WORDS: begin
        if (cycle >= 32'(WORDS_START - 1)) phase <= WRITE_ONES;
      end

      WRITE_ONES: begin
        we    <= 1'b1;
        addr  <= ROW;
        din   <= WORD_ONES;
        phase <= READ_ONES;
      end

      READ_ONES: begin
        re         <= 1'b1;
        addr       <= ROW;
        issued     <= 1'b1;
        issued_bit <= WORD_ONES[0];
        phase      <= WRITE_ONE_HOT;
      end

      WRITE_ONE_HOT: begin
        we    <= 1'b1;
        addr  <= ROW;
        din   <= WORD_ONE_HOT;
        phase <= READ_ONE_HOT;
      end

      READ_ONE_HOT: begin
        re         <= 1'b1;
        addr       <= ROW;
        issued     <= 1'b1;
        issued_bit <= WORD_ONE_HOT[0];
        step_count <= 4'd0;
        phase      <= OFFSET;
      end

      // offset reads are reads of the one-hot word, whose column 0 holds 0, with the bench's gate on
      OFFSET: begin
        re            <= 1'b1;
        addr          <= ROW;
        trial_request <= 1'b1;
        step_count    <= step_count + 4'd1;
        if (step_count == 4'(OFFSET_READS - 1)) begin
          step_count <= 4'd0;
          phase      <= FINISH;
        end
      end

      FINISH: begin
        // the last offset read is decided half a clock after this phase starts
        step_count <= step_count + 4'd1;
        if (step_count == 4'd1) begin
          $display("cal_code = %0d", cal_code);
          $display("cal_f1 = %0d", cal_f1);
          $display("cal_f0 = %0d", cal_f0);
          $display("ready_clocks = %0d", release_count);
          $display("column0_reads = %0d", checked_reads);
          $display("column0_wrong_reads = %0d", wrong_reads);
          $display("offset_reads = %0d", trials);
          $display("offset_trial_last_units = %0d", trial);
          $display("sequence_done_cycle = %0d", cycle);
          phase <= IDLE;
        end
      end

      default: ;
    endcase
  end

endmodule
