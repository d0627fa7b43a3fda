// Inulo controller testbench
`timescale 1ns / 1ps

module tb_inulo_ctrl;

  localparam real Period = 1000.0;
  localparam int ReleaseEdge = 2;
  localparam int CalFallCycle = 48;
  localparam int SettleCycles = 16;
  localparam int RdyCycle = CalFallCycle + SettleCycles;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       bias_ok = 1'b0;
  logic       supply_ok = 1'b0;
  logic       cmp = 1'b0;
  logic       clock_on = 1'b1;
  wire        cal;
  wire        clamp;
  wire        strobe;
  wire  [4:0] code;
  wire        rdy;

  int         passed = 0;
  int         failed = 0;
  int         unknown_after_reset = 0;

  real        offset_lsb = 0.0;

  inulo_ctrl dut (.*);

  always #(Period / 2) clk = clock_on & ~clk;

  // Behavioural amplifier and latch
  // V1 moves to the sign of the trim error once the clamp is released; the latch decides 20 ns
  // after the strobe rises and holds its output until the next strobe. A strobe while V1 is still
  // clamped reads no sign, so it flips the last decision.
  function automatic bit v1_above_vt(input logic [4:0] trial);
    return real'(trial) - 15.5 > offset_lsb;
  endfunction

  always @(posedge strobe) begin
    if (clamp !== 1'b0) cmp <= #20 ~cmp;
    else cmp <= #20 v1_above_vt(code);
  end

  // Expected schedule
  function automatic logic [4:0] search(input real offset, input int decided);
    logic [4:0] trial = '0;
    for (int k = 4; k >= 0 && 4 - k < decided; k--) begin
      trial[k] = 1'b1;
      if (real'(trial) - 15.5 > offset) trial[k] = 1'b0;
    end
    return trial;
  endfunction

  function automatic logic [8:0] expected(input int cycle, input real offset);
    logic cal_x = 1'b1, clamp_x = 1'b1, strobe_x = 1'b0, rdy_x = 1'b0;
    logic [4:0] code_x = '0;
    if (cycle >= 32 && cycle < 47) begin
      int bit_number = (cycle - 32) / 3;
      int step = (cycle - 32) % 3;
      code_x = search(offset, bit_number);
      code_x[4-bit_number] = 1'b1;
      clamp_x = step == 0;
      strobe_x = step == 2;
    end else if (cycle >= 47) begin
      code_x = search(offset, 5);
      clamp_x = 1'b0;
      cal_x = cycle < CalFallCycle;
      rdy_x = cycle >= RdyCycle;
    end
    return {cal_x, clamp_x, strobe_x, code_x, rdy_x};
  endfunction

  function automatic logic [8:0] outputs();
    return {cal, clamp, strobe, code, rdy};
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s: %s", name, detail);
    end
  endtask

  // Compare every cycle in its middle against the schedule
  task automatic follow(input int cycles, input real offset, output int mismatches,
                        output int cal_fall, output int rdy_rise, output int first_bad);
    int edges = 0;
    logic last_cal = 1'b1, last_rdy = 1'b0;
    mismatches = 0;
    cal_fall = -1;
    rdy_rise = -1;
    first_bad = -1;
    repeat (cycles) begin
      @(posedge clk);
      edges++;
      #(Period / 2);
      if (edges >= ReleaseEdge) begin
        int cycle = edges - ReleaseEdge;
        if (outputs() !== expected(cycle, offset)) begin
          mismatches++;
          if (first_bad < 0) first_bad = cycle;
        end
        if (last_cal === 1'b1 && cal === 1'b0) cal_fall = cycle;
        if (last_rdy === 1'b0 && rdy === 1'b1) rdy_rise = cycle;
        last_cal = cal;
        last_rdy = rdy;
      end
    end
  endtask

  task automatic start_between_edges();
    @(negedge clk);
    #(Period / 4);
    en = 1'b1;
    bias_ok = 1'b1;
    supply_ok = 1'b1;
  endtask

  task automatic stop();
    #(Period / 8);
    en = 1'b0;
    #(Period / 8);
  endtask

  // Count unknown outputs
  // Icarus 13 miscounts $isunknown of a function result inside an expression, so the outputs are
  // copied first.
  task automatic count_unknown();
    logic [8:0] now;
    now = outputs();
    if ($isunknown(now)) unknown_after_reset++;
  endtask

  function automatic bit at_reset_state();
    return outputs() === {1'b1, 1'b1, 1'b0, 5'b00000, 1'b0};
  endfunction

  // One whole calibration at a given offset
  task automatic calibrate(input real offset, input int expected_code);
    int mismatches, cal_fall, rdy_rise, first_bad;
    string name;
    offset_lsb = offset;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 4, offset, mismatches, cal_fall, rdy_rise, first_bad);
    name = $sformatf("offset %+.1f LSB", offset);
    check({name, " code"}, code === 5'(expected_code),
          $sformatf("code %0d, expected %0d", code, expected_code));
    check({name, " schedule"}, mismatches == 0,
          $sformatf("%0d cycles differ, first at cycle %0d", mismatches, first_bad));
    check({name, " cal falls"}, cal_fall == CalFallCycle,
          $sformatf("cycle %0d, expected %0d", cal_fall, CalFallCycle));
    check({name, " rdy"}, rdy_rise - cal_fall == SettleCycles,
          $sformatf("%0d cycles after cal, expected %0d", rdy_rise - cal_fall, SettleCycles));
    stop();
  endtask

  initial begin
    int mismatches, cal_fall, rdy_rise, first_bad;
    int wrong;

    // Reset state with EN low
    #(3 * Period);
    count_unknown();
    check("reset with en low", at_reset_state(), $sformatf("outputs %b", outputs()));

    // Reset held by bias_ok with EN tied high
    en = 1'b1;
    #(40 * Period);
    count_unknown();
    check("reset held by bias_ok", at_reset_state(), $sformatf("outputs %b", outputs()));
    en = 1'b0;
    #(2 * Period);

    // Known offsets of both signs
    calibrate(5.8, 21);
    calibrate(-5.8, 9);
    calibrate(15.9, 31);
    calibrate(-15.9, 0);

    // Every code
    wrong = 0;
    begin
      for (int target = 0; target < 32; target++) begin
        offset_lsb = real'(target) - 15.5 + 0.3;
        start_between_edges();
        follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
        if (code !== 5'(target) || mismatches != 0) wrong++;
        stop();
      end
      check("all 32 codes", wrong == 0, $sformatf("%0d codes wrong", wrong));
    end

    // EN drops in the middle of the search
    offset_lsb = 5.8;
    start_between_edges();
    repeat (40) @(posedge clk);
    #(Period / 3);
    en = 1'b0;
    #1;
    count_unknown();
    check("en drop resets at once", at_reset_state(), $sformatf("outputs %b", outputs()));
    #(5 * Period);
    check("en low holds reset", at_reset_state(), $sformatf("outputs %b", outputs()));
    offset_lsb = -3.2;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 4, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    check("restart after en drop", code === 5'd12 && mismatches == 0 && cal_fall == CalFallCycle
          && rdy_rise == RdyCycle, $sformatf("code %0d, %0d cycles differ", code, mismatches));
    stop();

    // bias_ok drops after rdy, then returns
    offset_lsb = 1.4;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    #(Period / 3);
    bias_ok = 1'b0;
    #1;
    check("bias_ok drop resets at once", at_reset_state(), $sformatf("outputs %b", outputs()));
    #(3 * Period + Period / 2);
    @(negedge clk);
    #(Period / 4);
    bias_ok = 1'b1;
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    check("restart after bias_ok drop", code === 5'd16 && mismatches == 0,
          $sformatf("code %0d, %0d cycles differ", code, mismatches));
    stop();

    // Supply dip after rdy with the clock stopped
    offset_lsb = -5.8;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    @(negedge clk);
    clock_on = 1'b0;
    #(10 * Period);
    supply_ok = 1'b0;
    #(5 * Period);
    check("supply dip keeps the code", code === 5'd9 && rdy === 1'b1 && cal === 1'b0,
          $sformatf("outputs %b", outputs()));
    supply_ok = 1'b1;
    #(20 * Period);
    clock_on = 1'b1;
    repeat (50) @(posedge clk);
    #1;
    check("no search after the dip", code === 5'd9 && rdy === 1'b1 && cal === 1'b0 && clamp === 1'b0,
          $sformatf("outputs %b", outputs()));
    stop();

    // Supply low during the search
    offset_lsb = 3.6;
    start_between_edges();
    repeat (40) @(posedge clk);
    #(Period / 3);
    supply_ok = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check("low supply restarts the search", at_reset_state(), $sformatf("outputs %b", outputs()));
    supply_ok = 1'b1;
    repeat (RdyCycle + 4) @(posedge clk);
    #1;
    check("search after the supply returns", code === 5'd19 && rdy === 1'b1 && cal === 1'b0,
          $sformatf("outputs %b", outputs()));
    stop();

    // Power-up with EN tied high, registers in an arbitrary state
    // The registers are loaded with a calibrated state while the bias is still down, as after a power
    // cycle, and must be reset before the bias comes up.
    bias_ok = 1'b0;
    supply_ok = 1'b0;
    en = 1'b1;
    dut.phase = dut.Done;
    dut.rdy = 1'b1;
    dut.cal = 1'b0;
    dut.clamp = 1'b0;
    dut.code = 5'd21;
    dut.release_sync = 2'b11;
    dut.supply_sync = 2'b11;
    repeat (3) @(posedge clk);
    #1;
    count_unknown();
    check("power-up resets", at_reset_state(), $sformatf("outputs %b", outputs()));
    offset_lsb = -9.3;
    bias_ok = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    check("bias up, supply low holds the search", at_reset_state(), $sformatf("outputs %b", outputs()));
    supply_ok = 1'b1;
    repeat (RdyCycle + 4) @(posedge clk);
    #1;
    check("search after power-up", code === 5'd6 && rdy === 1'b1 && cal === 1'b0,
          $sformatf("outputs %b", outputs()));
    stop();

    // Code held after rdy
    offset_lsb = 5.8;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    offset_lsb = -12.0;
    cmp = 1'b1;
    repeat (200) @(posedge clk);
    #1;
    check("code held after rdy", code === 5'd21 && rdy === 1'b1 && cal === 1'b0 && clamp === 1'b0
          && strobe === 1'b0, $sformatf("outputs %b", outputs()));
    stop();

    check("no unknown output after reset", unknown_after_reset == 0,
          $sformatf("%0d unknown", unknown_after_reset));

    $display("unknown_after_reset = %0d", unknown_after_reset);
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    // The sign-off bench reads the figures above as its result, so +report_only keeps a failed run's exit at 0.
    if (failed != 0 && !$test$plusargs("report_only")) $fatal(1, "controller testbench failed");
    $finish;
  end

endmodule
