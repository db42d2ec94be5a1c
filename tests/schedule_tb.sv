`timescale 1ns / 1ps

// Prints the level of every control in each clk period around the first sampling instant after
// reset, read 2 ns after the rising clk edge that starts the period. Period 0 starts at the
// falling edge of bs.
module schedule_tb;

  localparam int BEFORE = 16;
  localparam int AFTER = 24;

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

  function automatic string levels();
    return $sformatf("%b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b %b",
                     bs, bt, br, a_sv, a_sa, a_fo, a_co, a_rp, a_rn, a_rz, a_fz,
                     b_sv, b_sa, b_fo, b_co, b_rp, b_rn, b_rz, b_fz, ck, cm1, cm2, pump, eq);
  endfunction

  string history [$];
  int sample_period;
  int period;

  initial begin
    $display("period bs bt br a_sv a_sa a_fo a_co a_rp a_rn a_rz a_fz b_sv b_sa b_fo b_co b_rp b_rn b_rz b_fz ck cm1 cm2 pump eq");
    #20 rst_n = 1'b1;

    // mid-period reads until bs has fallen, keeping the last BEFORE of them
    sample_period = -1;
    period = 0;
    forever begin
      @(posedge clk);
      #2;
      if (sample_period < 0 && !bs) sample_period = period;
      history.push_back(levels());
      if (sample_period < 0 && history.size() > BEFORE) void'(history.pop_front());
      period++;
      if (sample_period >= 0 && period - sample_period >= AFTER) break;
    end

    foreach (history[index]) $display("%0d %s", index - BEFORE, history[index]);
    $finish;
  end

endmodule
