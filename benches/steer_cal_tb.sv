// Self-checking testbench of steer_cal
`timescale 1ns / 1ps

module steer_cal_tb;

  localparam int UNITS = 7;
  localparam int MAX_CASES = 2048;
  localparam int WAIT_CYCLES = 32;
  localparam int UNIT_CYCLES = 20;
  localparam int STROBES_PER_UNIT = 8;
  localparam int DONE_TIMEOUT = 400;
  localparam int REPORT_LIMIT = 30;
  localparam real HALF_PERIOD = 250.0;
  localparam real TOLERANCE = 0.001;
  localparam logic [3:0] PRESET = 4'd8;

  logic        cal_clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        decision = 1'b0;
  logic [27:0] trim;
  logic [6:0]  sel;
  logic        cal_mode;
  logic        swap;
  logic        bypass_n;
  logic        strobe;
  logic        cal_done;

  steer_cal dut (
    .cal_clk, .rst_n, .decision, .trim, .sel, .cal_mode, .swap, .bypass_n, .strobe, .cal_done
  );

  always #(HALF_PERIOD) cal_clk = ~cal_clk;

  // case table
  string  case_name     [MAX_CASES];
  real    case_balance  [MAX_CASES];
  real    case_offset   [MAX_CASES];
  string  case_decision [MAX_CASES];
  integer case_stored   [MAX_CASES];
  integer case_pass_a   [MAX_CASES];
  integer case_pass_b   [MAX_CASES];
  integer case_count = 0;

  integer failures = 0;
  integer checks = 0;
  integer cases_checked = 0;
  integer base = 0;
  real    cal_done_us = 0.0;

  // edge and change times
  integer edges_since_release = 0;
  real    release_time = 0.0;
  real    last_rise = 0.0;
  real    last_fall = 0.0;
  real    trim_changed = 0.0;
  real    control_changed = 0.0;
  real    strobe_rose = 0.0;

  // search state seen by the comparator
  integer strobe_count = 0;
  integer first_strobe_edge = -1;
  integer cal_mode_edge = -1;
  logic [3:0] kept;
  integer pass_a_seen [UNITS];
  integer pass_b_seen [UNITS];

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= REPORT_LIMIT) $display("logic: FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  function automatic bit near(input real value, input real target);
    return (value - target < TOLERANCE) && (target - value < TOLERANCE);
  endfunction

  function automatic integer selected_unit();
    integer unit;
    selected_unit = -1;
    for (unit = 0; unit < UNITS; unit++)
      if (sel == 7'(1 << unit)) selected_unit = unit;
  endfunction

  task automatic read_cases(input string path);
    integer file;
    integer fields;
    integer number;
    string line;
    string name;
    string kind;
    real balance;
    real offset;
    integer stored;
    integer pass_a;
    integer pass_b;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "logic: cannot open %s", path);
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f %f %s %d %d %d", name, balance, offset, kind, stored, pass_a, pass_b);
      if (fields != 7 || !(kind == "free" || kind == "high" || kind == "low"))
        $fatal(1, "logic: %s:%0d: cannot parse '%s'", path, number, line);
      if (case_count == MAX_CASES) $fatal(1, "logic: more than %0d cases", MAX_CASES);
      case_name[case_count] = name;
      case_balance[case_count] = balance;
      case_offset[case_count] = offset;
      case_decision[case_count] = kind;
      case_stored[case_count] = stored;
      case_pass_a[case_count] = pass_a;
      case_pass_b[case_count] = pass_b;
      case_count++;
    end
    $fclose(file);
    if (case_count == 0 || case_count % UNITS != 0)
      $fatal(1, "logic: %0d cases do not fill whole calibrations of %0d units", case_count, UNITS);
    $display("logic: %0d cases read from %s", case_count, path);
  endtask

  // track edges and changes
  always @(posedge cal_clk) begin
    last_rise = $realtime;
    edges_since_release++;
  end

  always @(negedge cal_clk) last_fall = $realtime;
  always @(trim) trim_changed = $realtime;
  always @(sel or swap) control_changed = $realtime;

  always @(posedge rst_n) begin
    edges_since_release = 0;
    release_time = $realtime;
  end

  always @(posedge cal_mode) cal_mode_edge = edges_since_release;

  // answer each strobe as model.search.step_comparator does
  always @(posedge strobe) begin : comparator
    integer unit;
    integer index;
    integer bit_index;
    integer other;
    logic [3:0] trial;
    real difference;
    bit answer;

    strobe_rose = $realtime;
    unit = selected_unit();
    index = strobe_count % STROBES_PER_UNIT;
    bit_index = 3 - index % 4;
    if (strobe_count == 0) first_strobe_edge = edges_since_release;

    check(rst_n && edges_since_release >= WAIT_CYCLES, "strobe before the wait");
    check(near($realtime, last_fall) && !cal_clk, "strobe rose off the falling edge");
    check(unit == strobe_count / STROBES_PER_UNIT,
          $sformatf("strobe %0d with sel %b", strobe_count, sel));
    check(cal_mode && bypass_n && !cal_done, "cal_mode, bypass_n or cal_done wrong during a strobe");
    check(swap == (index >= 4), $sformatf("swap %b at strobe %0d of the unit", swap, index));

    if (index % 4 == 0) begin
      kept = 4'd0;
      // Unit 0 is selected at the start of the wait, so its first pass has settled for longer.
      check((strobe_count == 0 ? $realtime - control_changed > 1750.0 - TOLERANCE
                               : near($realtime - control_changed, 1750.0)) &&
            $realtime - trim_changed > 1750.0 - TOLERANCE,
            "pass did not settle for two cycles with its first trial");
    end else begin
      check(near($realtime - trim_changed, 750.0), "strobe not 750 ns after the trim change");
    end

    if (unit >= 0) begin
      trial = trim[4*unit +: 4];
      check(trial == (kept | 4'(1 << bit_index)),
            $sformatf("unit %0d trial %0d, expected %0d", unit, trial, kept | 4'(1 << bit_index)));

      for (other = 0; other < UNITS; other++)
        if (other < unit)
          check(trim[4*other +: 4] == 4'(case_stored[base + other]), $sformatf("unit %0d lost its code", other));
        else if (other > unit)
          check(trim[4*other +: 4] == PRESET, $sformatf("unit %0d left its preset early", other));

      if (case_decision[base + unit] == "high") begin
        answer = 1'b1;
      end else if (case_decision[base + unit] == "low") begin
        answer = 1'b0;
      end else begin
        difference = real'(trial) - case_balance[base + unit];
        if (swap) difference = -difference;
        answer = difference + case_offset[base + unit] > 0.0;
      end

      // The SR latch holds the answer until the next strobe.
      #20 decision = answer;

      if (!(answer ^ swap)) kept = trial;
      if (index == 3) pass_a_seen[unit] = kept;
      if (index == 7) pass_b_seen[unit] = kept;
    end
    strobe_count++;
  end

  always @(negedge strobe) begin
    if (rst_n) begin
      check(near($realtime - strobe_rose, HALF_PERIOD), "strobe high for other than half a cycle");
      check(near($realtime, last_rise) && cal_clk, "strobe fell off the rising edge");
    end
  end

  task automatic check_preset(input string when);
    check(trim === {UNITS{PRESET}}, $sformatf("trim %h %s", trim, when));
    check(sel === 7'd0 && cal_mode === 1'b0 && swap === 1'b0 && bypass_n === 1'b0 && strobe === 1'b0 &&
          cal_done === 1'b0, $sformatf("controls not at their preset %s", when));
  endtask

  task automatic start(input integer calibration, input integer low_cycles);
    real phase;

    rst_n = 1'b0;
    strobe_count = 0;
    first_strobe_edge = -1;
    cal_mode_edge = -1;
    repeat (low_cycles) @(posedge cal_clk);

    // release between edges, at a phase that moves from one calibration to the next
    phase = 30.0 + (calibration * 97) % 200 + (calibration % 2) * HALF_PERIOD;
    #(phase);
    check_preset("with RST_N low");
    rst_n = 1'b1;
  endtask

  task automatic finish_calibration(input integer calibration);
    integer unit;
    integer waited;
    integer index;

    waited = 0;
    while (cal_done !== 1'b1 && waited < DONE_TIMEOUT) begin
      @(posedge cal_clk);
      #1;
      waited++;
    end
    check(cal_done === 1'b1, $sformatf("calibration %0d never finished", calibration));

    check(cal_mode_edge == 3, $sformatf("cal_mode rose on edge %0d", cal_mode_edge));
    check(first_strobe_edge == WAIT_CYCLES + 3, $sformatf("first strobe after edge %0d", first_strobe_edge));
    check(edges_since_release == WAIT_CYCLES + UNITS * UNIT_CYCLES,
          $sformatf("cal_done rose on edge %0d", edges_since_release));
    check(strobe_count == UNITS * STROBES_PER_UNIT, $sformatf("%0d strobes", strobe_count));
    cal_done_us = ($realtime - 1.0 - release_time) / 1000.0;

    // hold the codes in normal operation
    for (index = 0; index < 20; index++) begin
      check(sel === 7'd0 && cal_mode === 1'b0 && swap === 1'b0 && bypass_n === 1'b0 && strobe === 1'b0 &&
            cal_done === 1'b1, "controls wrong after calibration");
      for (unit = 0; unit < UNITS; unit++)
        check(trim[4*unit +: 4] === 4'(case_stored[base + unit]),
              $sformatf("%s stored %0d, expected %0d", case_name[base + unit], trim[4*unit +: 4],
                        case_stored[base + unit]));
      @(negedge cal_clk);
    end

    for (unit = 0; unit < UNITS; unit++) begin
      check(pass_a_seen[unit] == case_pass_a[base + unit] && pass_b_seen[unit] == case_pass_b[base + unit],
            $sformatf("%s passes %0d and %0d, expected %0d and %0d", case_name[base + unit],
                      pass_a_seen[unit], pass_b_seen[unit], case_pass_a[base + unit], case_pass_b[base + unit]));
      cases_checked++;
    end
  endtask

  initial begin
    string path;
    integer calibration;
    integer unit;

    if (!$value$plusargs("cases=%s", path)) path = "tests/cases/logic_units.txt";
    read_cases(path);

    // fall from high, so that the asynchronous reset sees an edge
    #1 rst_n = 1'b0;
    #1 check_preset("at the start");

    // reset in pass B of unit 3, while the strobe is high
    base = 0;
    start(0, 3);
    repeat (WAIT_CYCLES + 3 * UNIT_CYCLES + 13) @(posedge cal_clk);
    @(negedge cal_clk);
    #100;
    check(strobe === 1'b1 && sel === 7'b0001000 && swap === 1'b1, "not in pass B of unit 3 before the reset");
    rst_n = 1'b0;
    #5;
    check_preset("5 ns after RST_N fell in unit 3");
    $display("logic: RST_N fell in pass B of unit 3");
    repeat (4) begin
      @(negedge cal_clk);
      check_preset("while RST_N is low");
    end

    // full calibrations, the first after the reset in unit 3
    for (calibration = 0; calibration < case_count / UNITS; calibration++) begin
      base = calibration * UNITS;
      for (unit = 0; unit < UNITS; unit++) begin
        pass_a_seen[unit] = -1;
        pass_b_seen[unit] = -1;
      end
      start(calibration, 2);
      finish_calibration(calibration);
      if (calibration % 10 == 0)
        $display("logic: calibration %0d of %0d done, %0d failures", calibration + 1, case_count / UNITS,
                 failures);
    end

    $display("bench_failures = %0d", failures);
    $display("cases_checked = %0d", cases_checked);
    $display("checks = %0d", checks);
    $display("cal_done_us = %0.3f", cal_done_us);
    $finish(0);
  end

endmodule
