// tb_yarrow_ctrl: self-checking bench of yarrow_ctrl against a behavioural core

`timescale 1ns/1ps

module tb_yarrow_ctrl;

  localparam real PERIOD = 100.0;
  localparam int  READY_LIMIT = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        sleep = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic        we = 1'b0;
  logic        re = 1'b0;
  logic [15:0] din = 16'd0;
  logic [15:0] dout;
  logic        ready;
  logic [4:0]  cal_code;
  logic        acc, rd, wr, rep, drep, lad_en, slp, hold;
  logic [3:0]  a;
  logic [15:0] d;
  logic [4:0]  code;
  logic [15:0] q;
  logic        qr;

  yarrow_ctrl dut (.*);

  core_model core (
    .acc(acc), .a(a), .rd(rd), .wr(wr), .rep(rep), .d(d), .drep(drep),
    .code(code), .lad_en(lad_en), .slp(slp), .hold(hold), .q(q), .qr(qr)
  );

  always #(PERIOD / 2) clk = ~clk;

  // results
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // monitors: core registers move only at a rising edge; acc only while clk is high
  realtime last_rise = -1.0;
  int      moved_off_edge = 0;
  int      acc_pulses = 0;
  int      acc_while_low = 0;
  int      unknown_outputs = 0;
  bit      watch_unknown = 1'b0;

  always @(posedge clk) last_rise = $realtime;

  always @(a or d or rd or wr or rep or drep or code or lad_en or slp or hold)
    if ($realtime > 0 && $realtime != last_rise) moved_off_edge++;

  always @(posedge acc) begin
    acc_pulses++;
    if (!clk) acc_while_low++;
  end

  always @(negedge clk) begin
    #1;
    if (acc !== 1'b0) acc_while_low++;
  end

  always @(posedge clk) begin
    #1;
    if (watch_unknown && (^{dout, ready, cal_code, acc, a, rd, wr, rep, d, drep, code, lad_en, slp, hold}) === 1'bx)
      unknown_outputs++;
  end

  // drive a request for the next rising edge
  task automatic drive(input logic w, input logic r, input logic [3:0] where, input logic [15:0] data);
    @(negedge clk);
    we   = w;
    re   = r;
    addr = where;
    din  = data;
  endtask

  task automatic idle_clocks(input int count);
    repeat (count) drive(1'b0, 1'b0, addr, din);
  endtask

  // reset, then count rising edges from release to ready
  task automatic reset_and_calibrate(output int clocks);
    @(negedge clk);
    rst_n = 1'b0;
    we = 1'b0;
    re = 1'b0;
    repeat (3) @(negedge clk);
    rst_n  = 1'b1;
    clocks = 0;
    // the reset synchroniser releases at the second edge; the core registers leave reset at the third
    repeat (2) begin
      @(posedge clk);
      clocks++;
      #1;
      check(slp === 1'b1 && hold === 1'b1 && lad_en === 1'b0, "asleep, ladder off, until reset is released");
    end
    @(posedge clk);
    clocks++;
    #1;
    check(slp === 1'b0 && hold === 1'b1 && lad_en === 1'b0, "slp falls first after reset, hold still high");
    @(posedge clk);
    clocks++;
    #1;
    check(slp === 1'b0 && hold === 1'b0 && lad_en === 1'b1, "hold falls and the ladder turns on a clock later");
    check(code === 5'd16, "code 16 as hold falls");
    while (!ready && clocks < 100) begin
      @(posedge clk);
      clocks++;
      #1;
    end
  endtask

  function automatic int expected_code(input int high, input int low);
    int f1, f0, sum;
    f1  = (high < 0) ? 0 : (high > 32 ? 32 : high);
    f0  = (low  < 0) ? 0 : (low  > 32 ? 32 : low);
    sum = (f1 + f0) / 2;
    return sum > 31 ? 31 : sum;
  endfunction

  task automatic calibration_case(input int high, input int low);
    int clocks, writes_before, replica_before, pulses_before, want;
    core.threshold_high = high;
    core.threshold_low  = low;
    writes_before  = core.array_writes;
    replica_before = core.replica_writes;
    pulses_before  = acc_pulses;
    reset_and_calibrate(clocks);
    want = expected_code(high, low);
    check(ready === 1'b1, $sformatf("ready after calibration (thresholds %0d, %0d)", high, low));
    check(clocks <= READY_LIMIT, $sformatf("ready in %0d clocks, limit %0d", clocks, READY_LIMIT));
    check(int'(cal_code) == want, $sformatf("cal_code %0d, expected %0d (thresholds %0d, %0d)",
                                            cal_code, want, high, low));
    check(code === cal_code, "code equals cal_code after calibration");
    check(core.array_writes == writes_before, "calibration writes no array word");
    check(core.replica_writes == replica_before + 2, "calibration writes the replica twice");
    check(core.replica == 1'b0, "replica left holding 0");
    check(lad_en === 1'b1, "ladder on after calibration");
    $display("calibration thresholds %0d, %0d: cal_code %0d, %0d clocks, %0d accesses",
             high, low, cal_code, clocks, acc_pulses - pulses_before);
  endtask

  // write every word, then read it back in a burst with one clock latency
  task automatic write_read_all(input logic [15:0] seed);
    logic [15:0] value [16];
    logic [15:0] pattern;
    pattern = seed;
    for (int i = 0; i < 16; i++) begin
      value[i] = pattern;
      pattern  = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      drive(1'b1, 1'b0, 4'(i), value[i]);
    end
    for (int i = 0; i < 16; i++) begin
      drive(1'b0, 1'b1, 4'(i), 16'hDEAD);
      @(posedge clk);
      #1;
      if (i > 0) check(dout === value[i - 1], $sformatf("read word %0d: %h, expected %h", i - 1, dout, value[i - 1]));
    end
    drive(1'b0, 1'b0, 4'd0, 16'd0);
    @(posedge clk);
    #1;
    check(dout === value[15], $sformatf("read word 15: %h, expected %h", dout, value[15]));
    for (int i = 0; i < 16; i++)
      check(core.mem[i] === value[i], $sformatf("array word %0d holds %h", i, core.mem[i]));
  endtask

  int clocks;
  int pulses;
  logic [15:0] held;
  logic [3:0]  open_a;
  logic [15:0] open_d;
  logic        open_wr;
  logic [15:0] saved [16];

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // calibration, including the clamped cases
    calibration_case(20, 40);     // f1 20, f0 32
    watch_unknown = 1'b1;
    calibration_case(0, 40);      // read-back 1 at every code: f1 0
    calibration_case(1, 40);      // f1 1, told from f1 0 by the extra read
    calibration_case(31, 40);     // f1 31
    calibration_case(32, 40);     // read-back 0 at every code: f1 32, code clamps to 31
    calibration_case(45, 45);     // both above 31
    calibration_case(7, 13);      // f0 below 32
    calibration_case(5, 0);       // f0 0
    calibration_case(16, 17);
    calibration_case(20, 40);

    // writes and reads, dout latency and hold
    write_read_all(16'h1D2C);
    write_read_all(16'hA5F0);
    drive(1'b0, 1'b1, 4'd6, 16'd0);
    held = dout;
    @(posedge clk);
    #1;
    check(dout === held, "dout unchanged at the edge that samples the read");
    @(posedge clk);
    #1;
    check(dout === core.mem[6], "dout one clock after the read");
    held = dout;
    drive(1'b1, 1'b0, 4'd6, ~held);
    idle_clocks(3);
    @(posedge clk);
    #1;
    check(dout === held, "dout holds through a write and idle clocks");
    check(core.mem[6] === ~held, "write after read lands");

    // re and we together is no request
    pulses = acc_pulses;
    drive(1'b1, 1'b1, 4'd2, 16'h1234);
    drive(1'b0, 1'b0, 4'd2, 16'h1234);
    @(posedge clk);
    check(acc_pulses == pulses, "re and we together: no access");
    check(core.mem[2] !== 16'h1234, "re and we together: no write");

    // no access in idle clocks
    pulses = acc_pulses;
    idle_clocks(5);
    check(acc_pulses == pulses, "no access in idle clocks");

    // requests while not ready are ignored
    for (int i = 0; i < 16; i++) saved[i] = core.mem[i];
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    we    = 1'b1;
    addr  = 4'd7;
    din   = 16'hBEEF;
    clocks = 0;
    while (!ready && clocks < 100) begin
      @(posedge clk);
      clocks++;
      #1;
      if (!ready) check(!(rep === 1'b0 && (rd === 1'b1 || wr === 1'b1) && a === 4'd7 && d === 16'hBEEF),
                        "request during calibration reaches the core");
    end
    we = 1'b0;
    check(ready === 1'b1 && clocks <= READY_LIMIT, "ready again after reset with a request held");
    for (int i = 0; i < 16; i++)
      check(core.mem[i] === saved[i], $sformatf("word %0d kept through reset and calibration", i));

    // sleep: ready low from the sampling edge, ladder off, requests ignored
    pulses = acc_pulses;
    @(negedge clk);
    sleep = 1'b1;
    @(posedge clk);
    #1;
    check(ready === 1'b0, "ready low at the edge that samples sleep");
    check(lad_en === 1'b0, "ladder off in sleep");
    check(slp === 1'b1 && hold === 1'b1, "slp and hold rise together at the edge that samples sleep");
    check(acc_pulses == pulses, "no access at the edge that samples sleep");
    for (int i = 0; i < 6; i++) begin
      drive(i[0], ~i[0], 4'(i), 16'h0F0F);
      @(posedge clk);
      #1;
      check(ready === 1'b0, "ready low during sleep");
    end
    check(acc_pulses == pulses, "no access during sleep");
    for (int i = 0; i < 16; i++) saved[i] = core.mem[i];
    @(negedge clk);
    we = 1'b0;
    re = 1'b0;
    sleep = 1'b0;
    @(posedge clk);
    #1;
    check(slp === 1'b0 && hold === 1'b1, "slp falls at the edge that samples sleep low, hold stays high");
    check(lad_en === 1'b0, "ladder still off at the edge that samples sleep low");
    check(ready === 1'b0, "ready low at the edge that samples sleep low");
    @(negedge clk);
    we = 1'b1;
    addr = 4'd3;
    din = 16'h7777;
    @(posedge clk);
    #1;
    check(ready === 1'b0, "ready low one clock after sleep");
    check(hold === 1'b0 && lad_en === 1'b1, "hold falls and the ladder turns on one clock after sleep");
    @(posedge clk);
    #1;
    check(ready === 1'b0, "ready low two clocks after sleep");
    @(posedge clk);
    #1;
    check(ready === 1'b1, "ready three clocks after sleep");
    check(acc_pulses == pulses, "requests while waking are ignored");
    check(core.mem[3] === saved[3], "no write while waking");
    check(cal_code === code, "calibrated code kept through sleep");
    @(posedge clk);
    #1;
    check(acc_pulses == pulses + 1, "first request after waking is done");
    @(negedge clk);
    we = 1'b0;
    @(posedge clk);
    check(core.mem[3] === 16'h7777, "first write after waking lands");

    // reset falls while clk is high in a write
    for (int i = 0; i < 16; i++) saved[i] = core.mem[i];
    drive(1'b1, 1'b0, 4'd11, 16'hC3A5);
    @(posedge clk);
    #1;
    open_a  = a;
    open_d  = d;
    open_wr = wr;
    check(acc === 1'b1, "write access under way");
    #24;
    rst_n = 1'b0;
    we = 1'b0;
    #1;
    check(a === open_a && d === open_d && wr === open_wr, "a, d, wr held just after reset falls");
    check(acc === 1'b1, "acc completes its pulse after reset falls");
    check(ready === 1'b0, "ready low at once in reset");
    @(negedge clk);
    #0.5;
    check(a === open_a && d === open_d && wr === open_wr, "a, d, wr held until the next rising edge");
    @(posedge clk);
    #1;
    check(wr === 1'b0 && a === 4'd0, "core registers cleared at the next rising edge");
    pulses = acc_pulses;
    repeat (3) @(posedge clk);
    check(acc_pulses == pulses, "no access during reset");
    saved[11] = 16'hC3A5;
    for (int i = 0; i < 16; i++)
      check(core.mem[i] === saved[i], $sformatf("word %0d after the interrupted write", i));
    @(negedge clk);
    rst_n = 1'b1;
    clocks = 0;
    while (!ready && clocks < 100) begin
      @(posedge clk);
      clocks++;
      #1;
    end
    check(ready === 1'b1 && clocks <= READY_LIMIT, "calibrated after the interrupted write");
    for (int i = 0; i < 16; i++) begin
      drive(1'b0, 1'b1, 4'(i), 16'd0);
      @(posedge clk);
      @(posedge clk);
      #1;
      check(dout === saved[i], $sformatf("word %0d read back after reset: %h", i, dout));
    end

    // whole-run monitors
    idle_clocks(2);
    check(moved_off_edge == 0, $sformatf("core registers moved off a rising edge %0d times", moved_off_edge));
    check(acc_while_low == 0, $sformatf("acc high while clk low %0d times", acc_while_low));
    check(core.moved_under_wordline == 0,
          $sformatf("core inputs moved under an open wordline %0d times", core.moved_under_wordline));
    check(core.ladder_off_reads == 0, "no replica read with the ladder off");
    check(core.unpowered_accesses == 0, $sformatf("accesses with the periphery asleep: %0d", core.unpowered_accesses));
    check(core.hold_without_slp == 0, "hold never low while slp is high");
    check(unknown_outputs == 0, $sformatf("unknown outputs after reset at %0d edges", unknown_outputs));

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
