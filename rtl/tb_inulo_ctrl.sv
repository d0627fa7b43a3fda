// Inulo controller testbench
`timescale 1ns / 1ps

module tb_inulo_ctrl;

  localparam real Period = 1000.0;
  localparam int ReleaseEdge = 2;
  localparam int CalFallCycle = 48;
  localparam int SettleCycles = 16;
  localparam int RdyCycle = CalFallCycle + SettleCycles;
  localparam int SearchStrobes = 5;

  // Stored-code start
  // The first edge after the release loads code_in and the next one hands over, so cal falls in cycle 2 and
  // rdy rises a settle time later.
  localparam int StoredCalFallCycle = 2;
  localparam int StoredRdyCycle = StoredCalFallCycle + SettleCycles;

  // A hand-over held by a low supply goes ahead on the third edge after supply_ok rises: two synchroniser
  // stages, then the hand-over itself.
  localparam int HandOverAfterSupply = 3;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       bias_ok = 1'b0;
  logic       supply_ok = 1'b0;
  logic       cmp = 1'b0;
  logic       load = 1'b0;
  logic [4:0] code_in = '0;
  logic       clock_on = 1'b1;
  logic       clock_by_rdy = 1'b0;
  wire        cal;
  wire        clamp;
  wire        strobe;
  wire  [4:0] code;
  wire        rdy;
  wire        sat;

  int         passed = 0;
  int         failed = 0;
  int         unknown_after_reset = 0;
  int         strobes = 0;

  real        offset_lsb = 0.0;

  inulo_ctrl dut (.*);

  always #(Period / 2) clk = clock_on & ~clk;

  // Clock requested by rdy low, as the chip around the macro runs it
  always @(rdy or clock_by_rdy) if (clock_by_rdy) clock_on = ~rdy;

  // Count clock edges
  int clock_edges = 0;
  always @(posedge clk) clock_edges++;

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

  // Count strobes
  always @(posedge strobe) strobes++;

  // Expected search schedule
  function automatic logic [4:0] search(input real offset, input int decided);
    logic [4:0] trial = '0;
    for (int k = 4; k >= 0 && 4 - k < decided; k--) begin
      trial[k] = 1'b1;
      if (real'(trial) - 15.5 > offset) trial[k] = 1'b0;
    end
    return trial;
  endfunction

  function automatic bit saturated(input logic [4:0] value);
    return value == 5'd0 || value == 5'd31;
  endfunction

  function automatic logic [9:0] expected(input int cycle, input real offset);
    logic cal_x = 1'b1, clamp_x = 1'b1, strobe_x = 1'b0, rdy_x = 1'b0, sat_x = 1'b0;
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
      sat_x = rdy_x && saturated(code_x);
    end
    return {cal_x, clamp_x, strobe_x, code_x, rdy_x, sat_x};
  endfunction

  // Expected stored-code schedule
  function automatic logic [9:0] expected_stored(input int cycle, input logic [4:0] stored_code);
    logic held = cycle < StoredCalFallCycle;
    logic [4:0] code_x = cycle >= 1 ? stored_code : 5'd0;
    return {held, held, 1'b0, code_x, cycle >= StoredRdyCycle, 1'b0};
  endfunction

  function automatic logic [9:0] outputs();
    return {cal, clamp, strobe, code, rdy, sat};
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
  task automatic follow_schedule(input int cycles, input bit stored, input real offset,
                                 input logic [4:0] stored_code, output int mismatches,
                                 output int cal_fall, output int rdy_rise, output int first_bad);
    int edges = 0;
    logic last_cal = 1'b1, last_rdy = 1'b0;
    logic [9:0] wanted;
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
        wanted = stored ? expected_stored(cycle, stored_code) : expected(cycle, offset);
        if (outputs() !== wanted) begin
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

  task automatic follow(input int cycles, input real offset, output int mismatches,
                        output int cal_fall, output int rdy_rise, output int first_bad);
    follow_schedule(cycles, 1'b0, offset, 5'd0, mismatches, cal_fall, rdy_rise, first_bad);
  endtask

  task automatic follow_stored(input int cycles, input logic [4:0] stored_code, output int mismatches,
                               output int cal_fall, output int rdy_rise, output int first_bad);
    follow_schedule(cycles, 1'b1, 0.0, stored_code, mismatches, cal_fall, rdy_rise, first_bad);
  endtask

  // Time the resumed hand-over
  task automatic time_hand_over(input int cycles, input logic [4:0] held_code, output int cal_fall,
                                output int rdy_rise, output int wrong_cycles);
    logic last_cal = cal, last_rdy = rdy;
    cal_fall = -1;
    rdy_rise = -1;
    wrong_cycles = 0;
    for (int edges = 1; edges <= cycles; edges++) begin
      @(posedge clk);
      #(Period / 2);
      if (last_cal === 1'b1 && cal === 1'b0) cal_fall = edges;
      if (last_rdy === 1'b0 && rdy === 1'b1) rdy_rise = edges;
      if (code !== held_code || clamp !== cal || strobe !== 1'b0 || sat !== 1'b0) wrong_cycles++;
      last_cal = cal;
      last_rdy = rdy;
    end
  endtask

  // Hand-over of a stored code held by a low supply
  task automatic supply_returns(input string name, input logic [4:0] held_code);
    int cal_fall, rdy_rise, wrong_cycles;
    @(negedge clk);
    #(Period / 4);
    supply_ok = 1'b1;
    time_hand_over(HandOverAfterSupply + SettleCycles + 4, held_code, cal_fall, rdy_rise, wrong_cycles);
    check(name, code === held_code && sat === 1'b0 && rdy === 1'b1 && wrong_cycles == 0
          && cal_fall == HandOverAfterSupply && rdy_rise - cal_fall == SettleCycles && strobes == 0,
          $sformatf("cal falls at edge %0d, rdy at edge %0d, %0d cycles wrong, %0d strobes", cal_fall,
                    rdy_rise, wrong_cycles, strobes));
  endtask

  task automatic start_between_edges();
    @(negedge clk);
    #(Period / 4);
    strobes = 0;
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
    logic [9:0] now;
    now = outputs();
    if ($isunknown(now)) unknown_after_reset++;
  endtask

  function automatic bit at_reset_state();
    return outputs() === {1'b1, 1'b1, 1'b0, 5'b00000, 1'b0, 1'b0};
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
    check({name, " sat"}, sat === saturated(5'(expected_code)),
          $sformatf("sat %b at code %0d", sat, code));
    check({name, " schedule"}, mismatches == 0,
          $sformatf("%0d cycles differ, first at cycle %0d", mismatches, first_bad));
    check({name, " cal falls"}, cal_fall == CalFallCycle,
          $sformatf("cycle %0d, expected %0d", cal_fall, CalFallCycle));
    check({name, " rdy"}, rdy_rise - cal_fall == SettleCycles,
          $sformatf("%0d cycles after cal, expected %0d", rdy_rise - cal_fall, SettleCycles));
    check({name, " strobes"}, strobes == SearchStrobes,
          $sformatf("%0d strobes, expected %0d", strobes, SearchStrobes));
    stop();
  endtask

  // One stored-code start
  // The offset is set so that a search would give the mirrored code instead.
  task automatic start_stored(input logic [4:0] value);
    int mismatches, cal_fall, rdy_rise, first_bad;
    string name;
    offset_lsb = 15.8 - real'(value);
    load = 1'b1;
    code_in = value;
    start_between_edges();
    follow_stored(StoredRdyCycle + ReleaseEdge + 8, value, mismatches, cal_fall, rdy_rise, first_bad);
    name = $sformatf("stored code %0d", value);
    check({name, " code"}, code === value, $sformatf("code %0d", code));
    check({name, " sat low"}, sat === 1'b0, $sformatf("sat %b", sat));
    check({name, " schedule"}, mismatches == 0,
          $sformatf("%0d cycles differ, first at cycle %0d", mismatches, first_bad));
    check({name, " cal falls"}, cal_fall == StoredCalFallCycle,
          $sformatf("cycle %0d, expected %0d", cal_fall, StoredCalFallCycle));
    check({name, " rdy"}, rdy_rise == StoredRdyCycle,
          $sformatf("cycle %0d, expected %0d", rdy_rise, StoredRdyCycle));
    check({name, " no strobe"}, strobes == 0, $sformatf("%0d strobes", strobes));
    stop();
    load = 1'b0;
    code_in = '0;
  endtask

  // Supply dip after rdy
  task automatic dip_after_rdy(input string name, input logic [4:0] held_code, input logic held_sat);
    int strobes_before = strobes;
    @(negedge clk);
    clock_on = 1'b0;
    #(10 * Period);
    supply_ok = 1'b0;
    #(5 * Period);
    check({"supply dip keeps the code, ", name}, code === held_code && sat === held_sat && rdy === 1'b1
          && cal === 1'b0, $sformatf("outputs %b", outputs()));
    supply_ok = 1'b1;
    #(20 * Period);
    clock_on = 1'b1;
    repeat (50) @(posedge clk);
    #1;
    check({"no search after the dip, ", name}, code === held_code && sat === held_sat && rdy === 1'b1
          && cal === 1'b0 && clamp === 1'b0 && strobes == strobes_before,
          $sformatf("outputs %b, %0d strobes", outputs(), strobes - strobes_before));
    #(Period / 3);
    supply_ok = 1'b0;
    repeat (10) @(posedge clk);
    #1;
    check({"low supply with the clock running keeps the code, ", name}, code === held_code
          && sat === held_sat && rdy === 1'b1 && cal === 1'b0 && clamp === 1'b0
          && strobes == strobes_before, $sformatf("outputs %b", outputs()));
    supply_ok = 1'b1;
  endtask

  // A dip deep enough to take the bias down, with the clock run by rdy
  // The dip resets the controller with the clock stopped; rdy falls, which restarts the clock, and the
  // search runs again once the bias and the supply are back.
  task automatic deep_dip(input string name, input logic [4:0] held_code, input logic held_sat,
                          input int searches);
    int edges_stopped, edges_requested, rdy_cycles;
    int strobes_before = strobes;
    clock_by_rdy = 1'b1;
    #(5 * Period);
    edges_stopped = clock_edges;
    #(10 * Period);
    check({"clock stopped while rdy is high, ", name}, clock_edges == edges_stopped && rdy === 1'b1
          && code === held_code && sat === held_sat, $sformatf("%0d edges, outputs %b",
          clock_edges - edges_stopped, outputs()));
    supply_ok = 1'b0;
    #(Period / 3);
    bias_ok = 1'b0;
    #1;
    check({"bias drop resets with the clock stopped, ", name}, at_reset_state(),
          $sformatf("outputs %b", outputs()));
    edges_requested = clock_edges;
    #(5 * Period);
    check({"rdy low restarts the clock, ", name}, clock_edges - edges_requested >= 4,
          $sformatf("%0d edges in 5 periods", clock_edges - edges_requested));
    bias_ok = 1'b1;
    #(3 * Period);
    supply_ok = 1'b1;
    rdy_cycles = 0;
    // rdy stops the clock on the edge that raises it, so each edge is read a little after it
    while (rdy !== 1'b1 && rdy_cycles < RdyCycle + ReleaseEdge + 8) begin
      @(posedge clk);
      #1;
      rdy_cycles++;
    end
    #(Period / 2);
    check({"search again after the bias returns, ", name}, code === held_code && sat === held_sat
          && rdy === 1'b1 && cal === 1'b0 && strobes - strobes_before == searches,
          $sformatf("outputs %b after %0d edges, %0d strobes", outputs(), rdy_cycles,
                    strobes - strobes_before));
    edges_stopped = clock_edges;
    #(10 * Period);
    check({"clock stopped again, ", name}, clock_edges == edges_stopped,
          $sformatf("%0d edges", clock_edges - edges_stopped));
    clock_by_rdy = 1'b0;
    clock_on = 1'b1;
  endtask

  initial begin
    int mismatches, cal_fall, rdy_rise, first_bad;
    int wrong, wrong_cycles;
    logic [4:0] searched;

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

    // Ends of the trim range
    calibrate(15.9, 31);
    calibrate(-15.9, 0);
    calibrate(40.0, 31);
    calibrate(-40.0, 0);
    calibrate(14.8, 30);
    calibrate(-14.2, 1);
    calibrate(0.3, 15);
    calibrate(0.7, 16);

    // Every code
    wrong = 0;
    begin
      for (int target = 0; target < 32; target++) begin
        offset_lsb = real'(target) - 15.5 + 0.3;
        start_between_edges();
        follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
        if (code !== 5'(target) || sat !== saturated(5'(target)) || mismatches != 0
            || strobes != SearchStrobes)
          wrong++;
        stop();
      end
      check("all 32 codes", wrong == 0, $sformatf("%0d codes wrong", wrong));
    end

    // Stored codes
    start_stored(5'd0);
    start_stored(5'd31);
    start_stored(5'd9);
    start_stored(5'd21);
    start_stored(5'd1);
    start_stored(5'd30);
    start_stored(5'd16);

    // Every stored code
    wrong = 0;
    for (int value = 0; value < 32; value++) begin
      offset_lsb = 15.8 - real'(value);
      load = 1'b1;
      code_in = 5'(value);
      start_between_edges();
      follow_stored(StoredRdyCycle + ReleaseEdge + 2, 5'(value), mismatches, cal_fall, rdy_rise, first_bad);
      if (code !== 5'(value) || sat !== 1'b0 || mismatches != 0 || strobes != 0) wrong++;
      stop();
    end
    load = 1'b0;
    code_in = '0;
    check("all 32 stored codes", wrong == 0, $sformatf("%0d codes wrong", wrong));

    // load and code_in change after a search
    offset_lsb = 5.8;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    for (int step = 0; step < 20; step++) begin
      #(Period / 3);
      load = step % 2 == 0;
      code_in = 5'(3 * step);
      repeat (5) @(posedge clk);
    end
    load = 1'b1;
    code_in = 5'd3;
    repeat (10) @(posedge clk);
    #1;
    check("load after a search is ignored", code === 5'd21 && sat === 1'b0 && rdy === 1'b1 && cal === 1'b0
          && clamp === 1'b0 && strobes == SearchStrobes,
          $sformatf("outputs %b, %0d strobes", outputs(), strobes));
    stop();

    // The next enable takes the new stored code
    start_between_edges();
    follow_stored(StoredRdyCycle + ReleaseEdge + 4, 5'd3, mismatches, cal_fall, rdy_rise, first_bad);
    check("next enable loads the new code", code === 5'd3 && sat === 1'b0 && mismatches == 0
          && cal_fall == StoredCalFallCycle && rdy_rise == StoredRdyCycle && strobes == 0,
          $sformatf("code %0d, %0d cycles differ, %0d strobes", code, mismatches, strobes));

    // code_in, then load, change after a stored start
    for (int step = 0; step < 10; step++) begin
      #(Period / 3);
      code_in = 5'(7 * step + 1);
      repeat (5) @(posedge clk);
    end
    #(Period / 3);
    load = 1'b0;
    code_in = 5'd28;
    repeat (50) @(posedge clk);
    #1;
    check("code_in and load after a stored start are ignored", code === 5'd3 && sat === 1'b0
          && rdy === 1'b1 && cal === 1'b0 && clamp === 1'b0 && strobes == 0,
          $sformatf("outputs %b, %0d strobes", outputs(), strobes));
    stop();

    // The next enable searches
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 4, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    check("next enable without load searches", code === 5'd21 && mismatches == 0 && cal_fall == CalFallCycle
          && rdy_rise == RdyCycle && strobes == SearchStrobes,
          $sformatf("code %0d, %0d cycles differ, %0d strobes", code, mismatches, strobes));
    stop();
    code_in = '0;

    // load and code_in change during the search
    // Start reads load low on the third edge, and both change on every cycle after it.
    offset_lsb = -5.8;
    start_between_edges();
    fork
      follow(RdyCycle + ReleaseEdge + 4, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
      begin
        repeat (ReleaseEdge + 1) @(posedge clk);
        for (int cycle = 0; cycle < RdyCycle + 2; cycle++) begin
          #(Period / 4);
          load = cycle % 3 != 0;
          code_in = 5'(cycle);
          @(posedge clk);
        end
      end
    join
    check("load during the search is ignored", code === 5'd9 && sat === 1'b0 && mismatches == 0
          && cal_fall == CalFallCycle && rdy_rise == RdyCycle && strobes == SearchStrobes,
          $sformatf("code %0d, %0d cycles differ, first at cycle %0d, %0d strobes", code, mismatches,
                    first_bad, strobes));
    stop();
    load = 1'b0;
    code_in = '0;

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

    // EN drops during a stored-code settle
    load = 1'b1;
    code_in = 5'd25;
    start_between_edges();
    repeat (ReleaseEdge + 8) @(posedge clk);
    #(Period / 3);
    en = 1'b0;
    #1;
    count_unknown();
    check("en drop resets a stored start at once", at_reset_state(), $sformatf("outputs %b", outputs()));
    load = 1'b0;
    code_in = '0;
    #(5 * Period);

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

    // Supply dip after rdy, searched code
    offset_lsb = -5.8;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    dip_after_rdy("code 9", 5'd9, 1'b0);
    stop();

    // Supply dip after rdy, saturated search
    offset_lsb = 17.2;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    check("sat high before the dip", code === 5'd31 && sat === 1'b1 && rdy === 1'b1,
          $sformatf("outputs %b", outputs()));
    dip_after_rdy("code 31 with sat", 5'd31, 1'b1);
    stop();

    // Supply dip after rdy, stored code
    offset_lsb = -5.8;
    load = 1'b1;
    code_in = 5'd21;
    start_between_edges();
    follow_stored(StoredRdyCycle + ReleaseEdge + 2, 5'd21, mismatches, cal_fall, rdy_rise, first_bad);
    check("stored code before the dip", code === 5'd21 && sat === 1'b0 && rdy === 1'b1 && mismatches == 0,
          $sformatf("outputs %b", outputs()));
    dip_after_rdy("stored code 21", 5'd21, 1'b0);
    stop();
    load = 1'b0;
    code_in = '0;

    // Deep dips with the clock run by rdy: a searched code, a saturated search and a stored code
    offset_lsb = -3.3;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    deep_dip("code 12", 5'd12, 1'b0, SearchStrobes);
    stop();
    offset_lsb = -16.4;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    deep_dip("code 0 with sat", 5'd0, 1'b1, SearchStrobes);
    stop();
    offset_lsb = 8.2;
    load = 1'b1;
    code_in = 5'd7;
    start_between_edges();
    follow_stored(StoredRdyCycle + ReleaseEdge + 2, 5'd7, mismatches, cal_fall, rdy_rise, first_bad);
    deep_dip("stored code 7", 5'd7, 1'b0, 0);
    stop();
    load = 1'b0;
    code_in = '0;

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
    check("search after the supply returns", code === 5'd19 && sat === 1'b0 && rdy === 1'b1 && cal === 1'b0,
          $sformatf("outputs %b", outputs()));
    stop();

    // Supply low during a stored-code settle
    offset_lsb = 5.8;
    load = 1'b1;
    code_in = 5'd6;
    start_between_edges();
    repeat (ReleaseEdge + 8) @(posedge clk);
    #(Period / 3);
    supply_ok = 1'b0;
    repeat (3) @(posedge clk);
    #1;
    check("low supply holds the stored hand-over", cal === 1'b1 && clamp === 1'b1 && code === 5'd6
          && rdy === 1'b0 && sat === 1'b0 && strobe === 1'b0, $sformatf("outputs %b", outputs()));
    load = 1'b0;
    code_in = 5'd27;
    repeat (30) @(posedge clk);
    #1;
    check("stored code kept while the supply is low", cal === 1'b1 && clamp === 1'b1 && code === 5'd6
          && rdy === 1'b0 && strobes == 0, $sformatf("outputs %b, %0d strobes", outputs(), strobes));
    supply_returns("stored code handed over after the supply returns", 5'd6);
    stop();

    // Supply low from the enable with a stored code
    load = 1'b1;
    code_in = 5'd30;
    supply_ok = 1'b0;
    @(negedge clk);
    #(Period / 4);
    strobes = 0;
    en = 1'b1;
    bias_ok = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    check("stored code loaded and held while the supply is low", cal === 1'b1 && clamp === 1'b1
          && code === 5'd30 && rdy === 1'b0 && sat === 1'b0, $sformatf("outputs %b", outputs()));
    load = 1'b0;
    code_in = 5'd2;
    supply_returns("stored code handed over once the supply is good", 5'd30);
    stop();
    code_in = '0;

    // Power-up with EN tied high, registers in an arbitrary state
    // The registers are loaded with a calibrated state while the bias is still down, as after a power
    // cycle, and must be reset before the bias comes up.
    bias_ok = 1'b0;
    supply_ok = 1'b0;
    en = 1'b1;
    dut.phase = dut.Done;
    dut.rdy = 1'b1;
    dut.sat = 1'b1;
    dut.stored = 1'b1;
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
    strobes = 0;
    bias_ok = 1'b1;
    repeat (10) @(posedge clk);
    #1;
    check("bias up, supply low holds the search", at_reset_state(), $sformatf("outputs %b", outputs()));
    supply_ok = 1'b1;
    repeat (RdyCycle + 4) @(posedge clk);
    #1;
    check("search after power-up", code === 5'd6 && sat === 1'b0 && rdy === 1'b1 && cal === 1'b0
          && strobes == SearchStrobes, $sformatf("outputs %b, %0d strobes", outputs(), strobes));
    stop();

    // Code held after rdy
    offset_lsb = 5.8;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    offset_lsb = -12.0;
    cmp = 1'b1;
    repeat (200) @(posedge clk);
    #1;
    check("code held after rdy", code === 5'd21 && sat === 1'b0 && rdy === 1'b1 && cal === 1'b0
          && clamp === 1'b0 && strobe === 1'b0, $sformatf("outputs %b", outputs()));
    stop();

    // sat held after rdy
    offset_lsb = -15.9;
    start_between_edges();
    follow(RdyCycle + ReleaseEdge + 2, offset_lsb, mismatches, cal_fall, rdy_rise, first_bad);
    searched = code;
    offset_lsb = 12.0;
    cmp = 1'b0;
    repeat (200) @(posedge clk);
    #1;
    check("sat held after rdy", searched === 5'd0 && code === 5'd0 && sat === 1'b1 && rdy === 1'b1
          && cal === 1'b0 && strobes == SearchStrobes, $sformatf("outputs %b", outputs()));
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
