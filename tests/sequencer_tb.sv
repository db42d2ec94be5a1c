`timescale 1ns / 1ps

module sequencer_tb;

  localparam int FRAME = 250;
  localparam int TRACK_AFTER_RESET = 149;
  int seed = 20261;

  // switch order within a set: sv sa fo co rp rn rz fz
  localparam logic [7:0] SET_OFF = 8'b0000_0000;
  localparam logic [7:0] SET_RESET = 8'b1000_0011;
  localparam logic [7:0] SET_AROUND = 8'b0111_0000;
  localparam logic [7:0] SET_SAMPLE = 8'b1011_0000;
  localparam logic [7:0] SET_OPEN = 8'b0011_0000;
  localparam logic [7:0] SET_HELD = 8'b0010_0000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b0;
  logic test_hold = 1'b0;
  logic dhi = 1'b0;
  logic dlo = 1'b1;

  logic bs, bt, br, ck, cm1, cm2, pump, eq, valid;
  logic a_sv, a_sa, a_fo, a_co, a_rp, a_rn, a_rz, a_fz;
  logic b_sv, b_sa, b_fo, b_co, b_rp, b_rn, b_rz, b_fz;
  logic [9:0] code;

  sequencer dut (.*);

  always #4 clk = !clk;

  wire [7:0] set_a = {a_sv, a_sa, a_fo, a_co, a_rp, a_rn, a_rz, a_fz};
  wire [7:0] set_b = {b_sv, b_sa, b_fo, b_co, b_rp, b_rn, b_rz, b_fz};
  wire [34:0] outputs = {eq, pump, bs, bt, br, set_a, set_b, ck, cm1, cm2, code, valid};

  int failures = 0;
  int passed = 0;
  int unknown_outputs = 0;

  task automatic check(input bit condition, input string message);
    if (condition) passed++;
    else begin
      failures++;
      if (failures <= 20) $display("FAIL at %0t ns: %s", $time, message);
    end
  endtask

  // decisions given by the comparator model, per frame
  int given[1:14];
  int strobes_seen;
  int edge_count = -1;
  int frame_index;
  int n;
  bit frame_convert;
  bit frame_hold;
  int frame_mode_valid;
  int valid_count;
  int frame_valids;
  int bs_fall_count;
  int cm1_rises;
  int cm2_rises;
  int pump_pulses;
  int pattern;

  // break-before-make bookkeeping: driver of each node in the previous period
  int previous_driver[0:6];
  logic [34:0] previous_outputs;
  bit previous_known = 1'b0;

  task automatic driver_of(input logic [7:0] value, input int node, output int driver, output int count);
    driver = 0;
    count = 0;
    case (node % 3)
      0: begin
        if (value[7]) begin driver = 1; count++; end
        if (value[6]) begin driver = 2; count++; end
      end
      1: begin
        if (value[5]) begin driver = 1; count++; end
        if (value[0]) begin driver = 2; count++; end
      end
      default: begin
        if (value[4]) begin driver = 1; count++; end
        if (value[3]) begin driver = 2; count++; end
        if (value[2]) begin driver = 3; count++; end
        if (value[1]) begin driver = 4; count++; end
      end
    endcase
  endtask

  function automatic logic [7:0] multiply(input int d);
    if (d > 0) return 8'b0110_1000;
    if (d < 0) return 8'b0110_0100;
    return 8'b0110_0010;
  endfunction

  function automatic int decision_used(input int j);
    if (frame_hold && j <= 4) return 0;
    return given[j];
  endfunction

  // expected switch sets for period n of a converting frame
  task automatic expected_sets(input int p, output logic [7:0] ea, output logic [7:0] eb);
    int decisions = frame_hold ? 14 : 10;
    int last = 10 + 8 * (decisions - 1);
    logic [7:0] amplify;
    logic [7:0] sample;
    int j;
    int step;
    ea = SET_RESET;
    eb = SET_AROUND;
    if (!frame_convert || p == 0 || p >= last + 2) return;
    if (p == 1) begin
      ea = SET_OFF;
      eb = SET_OPEN;
      return;
    end
    if (p == last + 1) begin
      ea = SET_OFF;
      eb = SET_HELD;
      return;
    end

    // j is the phase whose set is around the ota, step the period counted from its make
    // (8 at its strobe, 9 at its release)
    if (p < 10) begin
      j = 0;
      step = p - 2;
    end else if ((p - 10) % 8 == 0) begin
      j = (p - 10) / 8;
      step = 8;
    end else if ((p - 10) % 8 == 1) begin
      j = (p - 10) / 8;
      step = 9;
    end else begin
      j = (p - 10) / 8 + 1;
      step = (p - 10) % 8 - 2;
    end
    amplify = (j == 0) ? SET_AROUND : multiply(decision_used(j));
    sample = SET_SAMPLE;
    if (step == 8) sample = SET_OPEN;
    if (step == 9) begin
      // release: s-plates first, cf stays on the output
      amplify = amplify & 8'b1011_1111;
      sample = SET_HELD;
    end
    if (step == 0 && j >= 2) sample = SET_SAMPLE & 8'b1110_1111;
    if (j % 2 == 0) begin
      ea = amplify;
      eb = sample;
    end else begin
      ea = sample;
      eb = amplify;
    end
  endtask

  function automatic int expected_code();
    int sum = 0;
    int first = frame_hold ? 5 : 1;
    for (int j = first; j < first + 10; j++) sum += decision_used(j) * (1 << (first + 9 - j));
    return (sum + 1024) >> 1;
  endfunction

  task automatic new_decisions(input int kind);
    for (int j = 1; j <= 14; j++) begin
      case (kind)
        0: given[j] = 1;
        1: given[j] = -1;
        2: given[j] = 0;
        3: given[j] = (j % 2) ? 1 : -1;
        default: given[j] = $urandom_range(2) - 1;
      endcase
    end
  endtask

  // comparator model: answers during the strobe, held through precharge
  always @(posedge ck) begin
    #0.5;
    strobes_seen++;
    if (strobes_seen <= 14) begin
      dhi = (given[strobes_seen] > 0);
      dlo = (given[strobes_seen] >= 0);
    end
  end

  always @(posedge clk) begin
    if (!rst_n) begin
      edge_count = -1;
      frame_index = 0;
    end else edge_count++;
    if (rst_n && edge_count >= TRACK_AFTER_RESET) begin
      n = (edge_count - TRACK_AFTER_RESET) % FRAME;
      if (n == 0) begin
        frame_index++;
        frame_convert = enable;
        frame_hold = test_hold;
        strobes_seen = 0;
        frame_valids = 0;
        new_decisions(pattern);
        pattern = (pattern + 1) % 8;
      end
    end else n = -1;
  end

  // summing-node short: first half of each release period, with no set on the summing nodes
  always @(posedge clk) begin
    int decisions;
    #2;
    if (rst_n && n >= 0 && frame_index >= 1) begin
      decisions = frame_hold ? 14 : 10;
      check(eq == (frame_convert && n >= 11 && n <= 10 + 8 * (decisions - 1) + 1 && (n - 10) % 8 == 1),
            $sformatf("eq in period %0d", n));
      check(!(eq && (set_a[6] || set_b[6])), "summing nodes shorted with a set on them");
    end else if (rst_n && n >= 0) check(!eq, "eq outside a frame");
  end

  always @(negedge clk) begin
    #2;
    check(!eq, "eq in the second half of a period");
  end

  // checks, in the middle of each period
  always @(negedge clk) begin
    int count;
    int driver;
    int decisions;
    int last;
    logic [7:0] ea, eb;

    if ($isunknown(outputs)) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ns: %b", $time, outputs);
    end

    check(!(set_a[3] + set_a[2] + set_a[1] > 1), "set a drives a reference twice");
    check(!(set_b[3] + set_b[2] + set_b[1] > 1), "set b drives a reference twice");
    check(!(cm1 && cm2), "cmfb phases overlap");
    check(!(bs && bt), "sampler bottom plates on vcm and summing node");

    // every plate node, and the sampler bottom plates as node 6
    for (int node = 0; node < 7; node++) begin
      if (node < 3) driver_of(set_a, node, driver, count);
      else if (node < 6) driver_of(set_b, node, driver, count);
      else begin
        driver = bs ? 1 : (bt ? 2 : 0);
        count = bs + bt;
      end
      check(count <= 1, $sformatf("node %0d has %0d drivers", node, count));
      if (rst_n && previous_known)
        check(!(driver != 0 && previous_driver[node] != 0 && driver != previous_driver[node]),
              $sformatf("node %0d changes driver without a break", node));
      previous_driver[node] = driver;
    end
    if (rst_n && previous_known) begin
      if (cm1 && !previous_outputs[12]) cm1_rises++;
      if (cm2 && !previous_outputs[11]) cm2_rises++;
      if (pump && !previous_outputs[33]) pump_pulses++;
      check(!(pump && previous_outputs[33]), "pump pulse longer than one period");
    end

    if (!rst_n)
      check(bs && !bt && !br && !ck && !pump && !eq && set_a == SET_RESET && set_b == SET_RESET && !valid,
            "reset state");

    if (rst_n && previous_known && !bs && previous_outputs[32]) bs_fall_count++;
    previous_outputs = outputs;
    previous_known = rst_n;

    if (rst_n && n >= 0 && frame_index >= 1) begin
      decisions = frame_hold ? 14 : 10;
      last = 10 + 8 * (decisions - 1);

      // sampler and strobes
      check(bs == !(frame_convert && n <= 11), $sformatf("bs in period %0d", n));
      check(bt == (frame_convert && n >= 3 && n <= 10), $sformatf("bt in period %0d", n));
      check(br == (frame_hold || (frame_convert && n >= 4 && n <= 11)), $sformatf("br in period %0d", n));
      check(ck == (frame_convert && n >= 10 && n <= last && (n - 10) % 8 == 0),
            $sformatf("ck in period %0d", n));

      expected_sets(n, ea, eb);
      check(set_a == ea, $sformatf("set a %b, expected %b in period %0d", set_a, ea, n));
      check(set_b == eb, $sformatf("set b %b, expected %b in period %0d", set_b, eb, n));

      // strobe, release, make
      if (frame_convert && n >= 10 && n <= last && (n - 10) % 8 == 1) begin
        check(!ck && !set_a[6] && !set_b[6], "release after strobe: no set on the summing nodes");
        check(!cm1 && !cm2, "cmfb gap after strobe");
        check(pump, "pump pulse in the gap after strobe");
      end

      // code and valid
      if (valid) begin
        valid_count++;
        frame_valids++;
        check(frame_convert && n == last + 2, $sformatf("valid in period %0d", n));
        check(code == expected_code(), $sformatf("code %0d, expected %0d (hold %0d)", code, expected_code(), frame_hold));
      end
      if (frame_convert && n == last + 2) check(valid, "valid missing");
      if (n == FRAME - 1) begin
        check(strobes_seen == (frame_convert ? decisions : 0), "strobe count");
        check(frame_valids == (frame_convert ? 1 : 0), "valid once a frame");
      end
    end
  end

  task automatic frames(input int count);
    repeat (count * FRAME) @(negedge clk);
  endtask

  initial begin
    int cm1_before;
    int cm2_before;
    int pump_before;
    int valid_before;
    int falls_before;

    void'($urandom(seed));
    pattern = 0;
    frame_index = 0;

    // power-on reset edge, then release away from a clock edge
    #1 rst_n = 1'b0;
    repeat (3) @(negedge clk);
    #1 rst_n = 1'b1;
    enable = 1'b1;

    // wait for the first frame, then normal conversions
    wait (frame_index == 1);
    valid_before = valid_count;
    falls_before = bs_fall_count;
    frames(12);
    check(valid_count - valid_before == 12, $sformatf("valid count %0d in 12 frames", valid_count - valid_before));
    check(bs_fall_count - falls_before == 12, "bs falls once a frame");

    // idle frames: no valid, cmfb keeps running
    @(negedge clk);
    repeat (100) @(negedge clk);
    enable = 1'b0;
    frames(1);
    valid_before = valid_count;
    cm1_before = cm1_rises;
    cm2_before = cm2_rises;
    pump_before = pump_pulses;
    frames(2);
    check(valid_count == valid_before, "no valid with enable low");
    check(cm1_rises - cm1_before >= 25 && cm2_rises - cm2_before >= 25, "cmfb runs with enable low");
    check(pump_pulses - pump_before >= 60, "pump runs with enable low");

    // test_hold
    test_hold = 1'b1;
    enable = 1'b1;
    frames(1);
    valid_before = valid_count;
    frames(8);
    check(valid_count - valid_before == 8, "valid once a frame in test_hold");
    test_hold = 1'b0;
    frames(2);

    // asynchronous reset in the middle of a conversion
    wait (n == 40);
    #1 rst_n = 1'b0;
    #3;
    check(bs && !bt && !br && !ck && set_a == SET_RESET && set_b == SET_RESET, "asynchronous reset");
    repeat (2) @(negedge clk);
    #1 rst_n = 1'b1;
    wait (frame_index == 1);
    frames(3);

    $display("conversions = %0d", valid_count);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("%0d passed, %0d failed", passed, failures + unknown_outputs);
    if (failures + unknown_outputs > 0) $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
