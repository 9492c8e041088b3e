// macro_seq: bench sequencer for yarrow_ctrl (macro, active, standby, calibrate, margin, wake)

module macro_seq (
  input  logic        clk,
  input  logic [2:0]  mode,       // 0 macro, 1 active, 2 standby, 3 calibrate only, 4 margin, 5 wake
  input  logic        ready,
  input  logic [15:0] dout,
  input  logic [4:0]  cal_code,
  output logic        rst_n,
  output logic        sleep,
  output logic [3:0]  addr,
  output logic        we,
  output logic        re,
  output logic [15:0] din,
  // margin offset phase: replica reads every clock, strobed here and not by yarrow_ctrl
  output logic        offset_reads,
  output logic        offset_acc
);

  localparam logic [2:0] MODE_MACRO     = 3'd0;
  localparam logic [2:0] MODE_ACTIVE    = 3'd1;
  localparam logic [2:0] MODE_STANDBY   = 3'd2;
  localparam logic [2:0] MODE_MARGIN    = 3'd4;
  localparam logic [2:0] MODE_WAKE      = 3'd5;
  // wake: the rows read back across the sleeps; the deck's start holds the checkerboard in them
  localparam logic [3:0] WAKE_ROW_A     = 4'd6;
  localparam logic [3:0] WAKE_ROW_B     = 4'd9;
  localparam int         WAKE_SLEEP_CLOCKS = 2;
  localparam int         RESET_CLOCKS   = 3;
  localparam int         READY_TIMEOUT  = 100;
  localparam int         WINDOW_CLOCKS  = 16;
  localparam int         WINDOW_START   = 50;   // first access of the active window, index of its rising edge
  // margin: the bench's deck times its ramp from these two numbers
  localparam int         OFFSET_START   = 56;   // first offset read, index of its rising edge
  localparam int         OFFSET_CLOCKS  = 51;

  typedef enum logic [4:0] {
    RESET_HOLD,
    CALIBRATE,
    WRITE_CHECKER,
    READ_CHECKER,
    WRITE_INVERSE,
    READ_INVERSE,
    ACTIVE_FILL,
    ACTIVE_WAIT,
    ACTIVE_WINDOW,
    STANDBY_FILL,
    SLEEP_START,
    MARGIN_WRITE,
    MARGIN_READ,
    MARGIN_WAIT,
    MARGIN_OFFSET,
    WAKE_READ,
    WAKE_SLEEP,
    WAKE_WAIT,
    FINISH,
    IDLE
  } phase_t;

  // checkerboard by row
  function automatic logic [15:0] checker_word(input logic row_odd);
    return row_odd ? 16'h5555 : 16'hAAAA;
  endfunction


  // a loop, as Icarus 13 miscounts $countones of an expression
  function automatic logic [4:0] ones(input logic [15:0] value);
    ones = 5'd0;
    for (int i = 0; i < 16; i++) ones = ones + {4'd0, value[i]};
  endfunction

  // margin words, in the rows that the margin bench's reduced array holds
  function automatic logic [3:0] margin_row(input logic [1:0] index);
    case (index)
      2'd0:    return 4'd3;
      2'd1:    return 4'd5;
      2'd2:    return 4'd10;
      default: return 4'd12;
    endcase
  endfunction

  function automatic logic [15:0] margin_word(input logic [1:0] index);
    case (index)
      2'd0:    return 16'hFFFF;
      2'd1:    return 16'h0001;
      2'd2:    return 16'h0000;
      default: return 16'hFFFE;
    endcase
  endfunction

  function automatic logic [15:0] lfsr_step(input logic [15:0] value);
    return {1'b0, value[15:1]} ^ (value[0] ? 16'hB400 : 16'h0000);
  endfunction

  phase_t      phase;
  logic [4:0]  step;
  logic [31:0] cycle;         // index of the current rising edge, first is 0
  logic        reset_hold;
  logic [7:0]  release_count;
  logic [7:0]  ready_worst;
  logic [4:0]  cal_first;
  logic [15:0] model [16];
  logic [15:0] lfsr;
  logic [31:0] window_start;
  logic [31:0] window_stop;
  logic [31:0] sleep_start;
  logic        offset_armed;   // the next cycle is an offset read
  logic        offset_gate;
  logic        offset_late;

  // read checking pipeline: sampled, loaded into dout, compared
  logic        issue_read;
  logic [15:0] issue_expect;
  logic        sampled_valid;
  logic [15:0] sampled_expect;
  logic        loaded_valid;
  logic [15:0] loaded_expect;
  logic [31:0] wrong_bits;
  logic [31:0] bits_read;
  logic [3:0]  mismatches;
  logic        wake_round;    // wake: 0 before the sleep, 1 after it

  initial begin
    phase = RESET_HOLD;
    step = 5'd0;
    cycle = 32'd0;
    reset_hold = 1'b1;
    release_count = 8'd0;
    ready_worst = 8'd0;
    cal_first = 5'd0;
    lfsr = 16'hACE1;
    window_start = 32'd0;
    window_stop = 32'd0;
    sleep_start = 32'd0;
    offset_armed = 1'b0;
    offset_gate = 1'b0;
    offset_late = 1'b0;
    offset_reads = 1'b0;
    issue_read = 1'b0;
    issue_expect = 16'd0;
    sampled_valid = 1'b0;
    sampled_expect = 16'd0;
    loaded_valid = 1'b0;
    loaded_expect = 16'd0;
    wrong_bits = 32'd0;
    bits_read = 32'd0;
    mismatches = 4'd0;
    rst_n = 1'b0;
    sleep = 1'b0;
    addr  = 4'd0;
    we    = 1'b0;
    re    = 1'b0;
    din   = 16'd0;
    for (int i = 0; i < 16; i++) model[i] = 16'd0;
    wake_round = 1'b0;
  end

  // reset released or asserted at a falling edge of clk, half a period from the rising edges that the reset
  // synchroniser samples
  always @(negedge clk)
    rst_n <= ~reset_hold;

  // offset reads: the strobe is clk gated by an enable taken while clk is low, as in yarrow_ctrl
  always @(negedge clk)
    offset_gate <= offset_armed;

  assign offset_acc = clk & offset_gate;

  always @(posedge clk) begin
    cycle      <= cycle + 32'd1;
    we         <= 1'b0;
    re         <= 1'b0;
    issue_read <= 1'b0;
    offset_reads <= offset_armed;

    sampled_valid  <= re & issue_read & ready & ~sleep;
    sampled_expect <= issue_expect;
    loaded_valid   <= sampled_valid;
    loaded_expect  <= sampled_expect;
    if (loaded_valid) begin
      wrong_bits <= wrong_bits + {27'd0, ones(dout ^ loaded_expect)};
      bits_read  <= bits_read + 32'd16;
      if (dout != loaded_expect && mismatches < 8) begin
        $display("read_mismatch cycle %0d: %h, expected %h", cycle, dout, loaded_expect);
        mismatches <= mismatches + 4'd1;
      end
    end

    case (phase)
      RESET_HOLD: begin
        reset_hold <= 1'b1;
        step       <= step + 5'd1;
        if (step == 5'(RESET_CLOCKS - 1)) begin
          reset_hold    <= 1'b0;
          release_count <= 8'd0;
          step          <= 5'd0;
          phase         <= CALIBRATE;
        end
      end

      CALIBRATE: begin
        // counts from the first rising edge after rst_n rose
        if (!ready) release_count <= release_count + 8'd1;
        if (ready || release_count == 8'(READY_TIMEOUT)) begin
          if (release_count > ready_worst) ready_worst <= release_count;
          cal_first <= cal_code;
          step <= 5'd0;
          if (!ready)                       phase <= FINISH;
          else if (mode == MODE_MACRO)      phase <= WRITE_CHECKER;
          else if (mode == MODE_ACTIVE)     phase <= ACTIVE_FILL;
          else if (mode == MODE_STANDBY)    phase <= STANDBY_FILL;
          else if (mode == MODE_MARGIN)     phase <= MARGIN_WRITE;
          else if (mode == MODE_WAKE)       phase <= WAKE_READ;
          else                              phase <= FINISH;
        end
      end

      WRITE_CHECKER, WRITE_INVERSE, ACTIVE_FILL, STANDBY_FILL: begin
        we   <= 1'b1;
        addr <= step[3:0];
        case (phase)
          WRITE_CHECKER:  begin din <= checker_word(step[0]);  model[step[3:0]] <= checker_word(step[0]); end
          WRITE_INVERSE:  begin din <= ~checker_word(step[0]); model[step[3:0]] <= ~checker_word(step[0]); end
          default: begin
            din              <= lfsr;
            model[step[3:0]] <= lfsr;
            lfsr             <= lfsr_step(lfsr);
          end
        endcase
        step <= step + 5'd1;
        if (step == 5'd15) begin
          step <= 5'd0;
          case (phase)
            WRITE_CHECKER:  phase <= READ_CHECKER;
            WRITE_INVERSE:  phase <= READ_INVERSE;
            ACTIVE_FILL:    phase <= ACTIVE_WAIT;
            default:        phase <= SLEEP_START;
          endcase
        end
      end

      READ_CHECKER, READ_INVERSE: begin
        re           <= 1'b1;
        issue_read   <= 1'b1;
        addr         <= step[3:0];
        issue_expect <= model[step[3:0]];
        step         <= step + 5'd1;
        if (step == 5'd15) begin
          step <= 5'd0;
          case (phase)
            READ_CHECKER:  phase <= WRITE_INVERSE;
            default:       phase <= FINISH;
          endcase
        end
      end

      // the window starts at a fixed edge, so the deck can time its current measurement from the clock
      ACTIVE_WAIT: begin
        if (cycle >= 32'(WINDOW_START - 1)) phase <= ACTIVE_WINDOW;
      end

      ACTIVE_WINDOW: begin
        if (step == 5'd0) window_start <= cycle + 32'd1;
        if (step[0]) begin
          re           <= 1'b1;
          issue_read   <= 1'b1;
          addr         <= 4'(step * 7);
          issue_expect <= model[4'(step * 7)];
        end else begin
          we                   <= 1'b1;
          addr                 <= 4'(step * 5 + 3);
          din                  <= lfsr;
          model[4'(step * 5 + 3)] <= lfsr;
          lfsr                 <= lfsr_step(lfsr);
        end
        step <= step + 5'd1;
        if (step == 5'(WINDOW_CLOCKS - 1)) begin
          window_stop <= cycle + 32'd2;
          step        <= 5'd0;
          phase       <= FINISH;
        end
      end

      MARGIN_WRITE: begin
        we   <= 1'b1;
        addr <= margin_row(step[1:0]);
        din  <= margin_word(step[1:0]);
        model[margin_row(step[1:0])] <= margin_word(step[1:0]);
        step <= step + 5'd1;
        if (step == 5'd3) begin
          step  <= 5'd0;
          phase <= MARGIN_READ;
        end
      end

      MARGIN_READ: begin
        re           <= 1'b1;
        issue_read   <= 1'b1;
        addr         <= margin_row(step[1:0]);
        issue_expect <= model[margin_row(step[1:0])];
        step         <= step + 5'd1;
        if (step == 5'd3) begin
          step  <= 5'd0;
          phase <= MARGIN_WAIT;
        end
      end

      // the offset reads start at a fixed edge, so the deck's ramp can be timed from the clock
      MARGIN_WAIT: begin
        if (cycle >= 32'(OFFSET_START - 1)) begin
          offset_late  <= (cycle != 32'(OFFSET_START - 1));
          offset_armed <= 1'b1;
          phase        <= MARGIN_OFFSET;
        end
      end

      // armed at edge OFFSET_START - 1, so the reads are at edges OFFSET_START to OFFSET_START + OFFSET_CLOCKS - 1
      MARGIN_OFFSET: begin
        if (cycle >= 32'(OFFSET_START + OFFSET_CLOCKS - 1)) begin
          offset_armed <= 1'b0;
          phase        <= FINISH;
        end
      end

      // wake: the two checkerboard rows that the deck's start holds are read after the calibration that
      // follows reset (the core woke from a collapsed rail), then the core sleeps WAKE_SLEEP_CLOCKS clocks,
      // wakes, and the same rows are read at the first clocks that ready allows
      WAKE_READ: begin
        re           <= 1'b1;
        issue_read   <= 1'b1;
        addr         <= step[0] ? WAKE_ROW_B : WAKE_ROW_A;
        issue_expect <= checker_word(step[0] ? WAKE_ROW_B[0] : WAKE_ROW_A[0]);
        step         <= step + 5'd1;
        if (step == 5'd1) begin
          step <= 5'd0;
          if (wake_round) phase <= FINISH;
          else            phase <= WAKE_SLEEP;
        end
      end

      // two idle clocks first, so the last read's dout is in before the sleep
      WAKE_SLEEP: begin
        if (step == 5'd2) begin
          sleep       <= 1'b1;
          sleep_start <= cycle + 32'd1;
        end
        step <= step + 5'd1;
        if (step == 5'(WAKE_SLEEP_CLOCKS + 2)) begin
          sleep <= 1'b0;
          step  <= 5'd0;
          phase <= WAKE_WAIT;
        end
      end

      WAKE_WAIT: begin
        if (!ready) release_count <= release_count + 8'd1;
        if (ready) begin
          wake_round <= 1'b1;
          phase      <= WAKE_READ;
        end
      end

      SLEEP_START: begin
        sleep       <= 1'b1;
        sleep_start <= cycle + 32'd1;
        phase       <= FINISH;
      end

      FINISH: begin
        step <= step + 5'd1;
        if (step == 5'd4) begin
          $display("cal_code = %0d", cal_first);
          $display("ready_clocks = %0d", ready_worst);
          if (mode == MODE_MACRO) $display("bits_ok = %0d", 512 - $signed(wrong_bits));
          if (mode == MODE_WAKE)  $display("wake_bits_ok = %0d", 64 - $signed(wrong_bits));
          if (mode == MODE_WAKE)  $display("sleep_start_cycle = %0d", sleep_start);
          $display("bits_read = %0d", bits_read);
          $display("wrong_bits = %0d", wrong_bits);
          if (mode == MODE_ACTIVE) begin
            $display("window_start_cycle = %0d", window_start);
            $display("window_stop_cycle = %0d", window_stop);
          end
          if (mode == MODE_STANDBY) $display("sleep_start_cycle = %0d", sleep_start);
          if (mode == MODE_MARGIN)  $display("offset_late = %0d", offset_late);
          $display("sequence_done_cycle = %0d", cycle);
          phase <= IDLE;
        end
      end

      default: ;
    endcase
  end

endmodule
