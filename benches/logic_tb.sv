`timescale 1ps / 1fs

// The sequencer driving the model's blocks with the block parameters of the corner that the bench
// runs at. Conversions of random levels are held to the ideal code of the level sampled, test_hold
// frames to their decision weights with the comparators forced high through the forced decisions,
// and a reset in mid-frame must give the same phase order afterwards.
module logic_tb;

  localparam real PERIOD = 8000.0;
  localparam int CONVERSIONS = 40;
  localparam int HOLD_FRAMES = 4;
  // the function row's 3 LSB about the endpoint line, and 1 % of gain, which no row bounds
  localparam real BUDGET_LSB = 3.0;
  localparam real BUDGET_GAIN = 0.01;
  localparam real VREF = 0.56;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b1;
  logic test_hold = 1'b0;
  logic [3:0] trim = 4'd0;
  real offset = 0.0;
  real amplitude = 0.0;
  real frequency = 1e6;
  real phase = 0.0;
  real vrefp = 1.18;
  real vrefn = 0.62;
  real temperature = 27.0;
  logic [9:0] code;
  logic valid;

  azurite_model dut (.*);

  phase_checks checks (
      .clk, .rst_n, .test_hold, .bs(dut.bs), .bt(dut.bt), .set_a(dut.set_a),
      .set_b(dut.set_b), .ck(dut.ck), .eq(dut.eq), .dhi(dut.dhi), .dlo(dut.dlo), .code, .valid
  );

  always #(PERIOD / 2) clk = ~clk;

  // a new level once each sampling instant has passed, kept for the code it makes
  real sampled[$];
  logic held[$];
  int seed = 17;

  always @(negedge dut.bs) if (rst_n) begin
    sampled.push_back(offset);
    held.push_back(test_hold);
    #1000 offset = VREF * 0.95 * (2.0 * ($urandom(seed) % 100001) / 100000.0 - 1.0);
  end

  int ideal;
  real budget;
  int conversions = 0;
  int holds = 0;
  int forced = 0;

  always @(posedge valid) begin
    #1000;
    if (sampled.size() == 0) checks.fail("valid", "valid without a sampling instant");
    else if (!held[0]) begin
      ideal = $floor(512.0 * sampled[0] / VREF + 512.0);
      if (ideal > 1023) ideal = 1023;
      if (ideal < 0) ideal = 0;
      budget = BUDGET_LSB + BUDGET_GAIN * ((ideal > 512) ? ideal - 512 : 512 - ideal);
      if (code > ideal + budget || code < ideal - budget)
        checks.fail("code", $sformatf("%.4f V gave %0d, ideal %0d", sampled[0], code, ideal));
      conversions++;
    end else holds++;
    if (sampled.size() > 0) begin
      void'(sampled.pop_front());
      void'(held.pop_front());
    end
  end

  // the comparators say +1 through the first strobes of a test_hold frame, which must not count
  int strobes;

  always @(negedge dut.bs) strobes = 0;

  always @(posedge dut.ck) if (dut.sequencer.hold) begin
    strobes++;
    if (strobes <= 4) begin
      forced++;
      #100 force dut.dhi = 1'b1;
    end else release dut.dhi;
  end

  initial begin
    void'($urandom(seed));
    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    repeat (CONVERSIONS / 2) @(posedge valid);

    // reset in mid-frame, then conversions again from the first frame after reset
    repeat (37) @(posedge clk);
    #1300 rst_n = 1'b0;
    sampled = {};
    held = {};
    #20000 rst_n = 1'b1;
    repeat (CONVERSIONS / 2) @(posedge valid);

    // test_hold is taken at the next frame start, so it changes just after a valid
    test_hold = 1'b1;
    repeat (HOLD_FRAMES) @(posedge valid);
    test_hold = 1'b0;
    release dut.dhi;
    repeat (2) @(posedge valid);
    #2000;

    if (conversions < CONVERSIONS) checks.fail("conversions", $sformatf("%0d conversions checked, %0d expected", conversions, CONVERSIONS));
    if (holds != HOLD_FRAMES) checks.fail("test_hold", $sformatf("%0d test_hold frames, %0d expected", holds, HOLD_FRAMES));
    if (forced != 4 * HOLD_FRAMES) checks.fail("test_hold", $sformatf("%0d forced strobes, %0d expected", forced, 4 * HOLD_FRAMES));
    $display("conversions = %0d", conversions);
    $display("failures = %0d", checks.failures);
    $finish;
  end

endmodule
