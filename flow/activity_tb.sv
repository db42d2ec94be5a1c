`timescale 1ns / 1ps

module activity_tb;

  localparam int FRAME = 250;
  localparam int TRACK_AFTER_RESET = 150;
  localparam int FRAMES = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b1;
  logic test_hold = 1'b0;
  logic dhi = 1'b0;
  logic dlo = 1'b1;

  logic bs, bt, br, ck, cm1, cm2, pump, eq, valid;
  logic a_sv, a_sa, a_fo, a_co, a_rp, a_rn, a_rz, a_fz;
  logic b_sv, b_sa, b_fo, b_co, b_rp, b_rn, b_rz, b_fz;
  logic [9:0] code;

  sequencer dut (.*);

  always #4 clk = !clk;

  // comparators: each strobe draws -1, 0 or +1 with equal odds, as for a busy input,
  // and the latches answer 1 ns after the strobe
  int seed = 20261;
  int draw;
  always @(posedge ck) begin
    #1;
    draw = ($random(seed) & 32'h7fff_ffff) % 3;
    dhi = (draw == 2);
    dlo = (draw >= 1);
  end

  int conversions = 0;
  always @(posedge clk) if (valid) conversions++;

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    repeat (TRACK_AFTER_RESET) @(negedge clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    repeat (FRAMES * FRAME) @(negedge clk);
    $dumpoff;

    $display("conversions = %0d", conversions);
    if (conversions != FRAMES) $fatal(1, "expected %0d conversions", FRAMES);
    $finish;
  end

endmodule
