`timescale 1ps / 1fs

// Checks the sequencer's phases and codes as the converter sees them. Counts every failure and
// prints the first few.
module phase_checks (
    input logic       clk,
    input logic       rst_n,
    input logic       test_hold,
    input logic       bs,
    input logic       bt,
    input logic [7:0] set_a,
    input logic [7:0] set_b,
    input logic       ck,
    input logic       eq,
    input logic       dhi,
    input logic       dlo,
    input logic [9:0] code,
    input logic       valid
);

  localparam int SV = 7, SA = 6, FO = 5, CO = 4, RP = 3, RN = 2, RZ = 1, FZ = 0;
  localparam int FORCED = 4;
  localparam int PRINTED = 20;

  int failures = 0;

  function automatic void fail(string kind, string text);
    failures++;
    if (failures <= PRINTED) $display("FAIL %s at %0t ps: %s", kind, $time, text);
  endfunction

  // switches that share a node, so at most one of each group may be on
  function automatic logic shorted(input logic [7:0] set);
    return (set[SV] && set[SA]) || (set[FO] && set[FZ]) || (set[CO] + set[RP] + set[RN] + set[RZ] > 1);
  endfunction

  // one node at a time, read every 500 ps so that eq's half-period pulse is seen
  always #500 if (rst_n) begin
    if (shorted(set_a)) fail("shared_node", $sformatf("set A %b", set_a));
    if (shorted(set_b)) fail("shared_node", $sformatf("set B %b", set_b));
    if (bs && bt) fail("shared_node", "bs and bt both closed on the bottom plates");
    if (set_a[SA] && set_b[SA]) fail("shared_node", "both sets on the summing nodes");
    if (eq && (set_a[SA] || set_b[SA] || bt)) fail("shared_node", "eq shorts summing nodes that a set or the sampler holds");
  end

  // release before make: a switch may close only at an edge after the others of its group opened
  logic [7:0] last_a, last_b;
  logic last_bs, last_bt;

  function automatic logic made_with_release(input logic [3:0] previous, input logic [3:0] present);
    return ((present & ~previous) != 0) && ((previous & ~present) != 0);
  endfunction

  always @(posedge clk) begin
    #1000;
    if (rst_n) begin
      check_set("A", last_a, set_a);
      check_set("B", last_b, set_b);
      if ((bs && !last_bs && last_bt) || (bt && !last_bt && last_bs)) fail("make_before_release", "bottom plates");
    end
    last_a = set_a;
    last_b = set_b;
    last_bs = bs;
    last_bt = bt;
  end

  task automatic check_set(input string name, input logic [7:0] previous, input logic [7:0] present);
    if (made_with_release({2'b0, previous[SV], previous[SA]}, {2'b0, present[SV], present[SA]}))
      fail("make_before_release", $sformatf("set %s s-plate %b to %b", name, previous, present));
    if (made_with_release({previous[CO], previous[RP], previous[RN], previous[RZ]}, {present[CO], present[RP], present[RN], present[RZ]}))
      fail("make_before_release", $sformatf("set %s Cs o-plate %b to %b", name, previous, present));
    if (made_with_release({2'b0, previous[FO], previous[FZ]}, {2'b0, present[FO], present[FZ]}))
      fail("make_before_release", $sformatf("set %s Cf o-plate %b to %b", name, previous, present));
  endtask

  // decisions as the comparators give them at each strobe, and the code they must make
  int decisions[$];
  logic hold_frame;
  int valids = 0;
  int frames = 0;
  int expected;
  int sum;

  always @(negedge bs) if (rst_n) begin
    if (frames > 0 && valids != 1) fail("valid", $sformatf("%0d valid pulses in the frame before", valids));
    frames++;
    valids = 0;
    decisions = {};
    hold_frame = test_hold;
  end

  always @(negedge rst_n) begin
    frames = 0;
    valids = 0;
    decisions = {};
  end

  always @(negedge ck) if (rst_n) decisions.push_back(dhi ? 1 : (!dlo ? -1 : 0));

  always @(posedge clk) if (rst_n && valid) begin
    #1000;
    valids++;
    if (decisions.size() != (hold_frame ? 14 : 10))
      fail("decisions", $sformatf("%0d strobes in a %s frame", decisions.size(), hold_frame ? "test_hold" : "conversion"));
    else begin
      // the first decisions of a test_hold frame are forced to zero and take no weight
      sum = 0;
      foreach (decisions[i]) sum = 2 * sum + ((hold_frame && i < FORCED) ? 0 : decisions[i]);
      expected = (sum + 1024) >>> 1;
      if (code != expected) fail("code_weights", $sformatf("code %0d, decisions give %0d", code, expected));
    end
  end

endmodule
