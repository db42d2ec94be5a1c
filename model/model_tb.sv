`timescale 1ps / 1fs

// Runs the model in one of three modes and writes one line a conversion to +out=FILE:
//   +levels=FILE   one differential DC level a line, a conversion each
//   +tone          +frequency, +amplitude, +samples conversions
//   +trim          test_hold with a tone, +samples conversions at each trim code
module model_tb;

  localparam real PERIOD = 8000.0;
  localparam int WARMUP = 2;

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
  real temperature;
  logic [9:0] code;
  logic valid;

  azurite_model dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  task automatic conversion(output int result);
    @(posedge valid);
    result = code;
  endtask

  initial begin
    string path, levels;
    int out, file, samples, result;
    real level;

    temperature = parameters::value("temperature_c");
    void'($value$plusargs("temperature=%f", temperature));
    void'($value$plusargs("vrefp=%f", vrefp));
    void'($value$plusargs("vrefn=%f", vrefn));
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE given");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "cannot write %s", path);
    if (!$value$plusargs("samples=%d", samples)) samples = 64;
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("amplitude=%f", amplitude));
    test_hold = $test$plusargs("trim");

    repeat (3) @(posedge clk);
    rst_n = 1'b1;

    if ($value$plusargs("levels=%s", levels)) begin
      file = $fopen(levels, "r");
      if (file == 0) $fatal(1, "cannot read %s", levels);
      repeat (WARMUP) conversion(result);
      while ($fscanf(file, "%f", level) == 1) begin
        offset = level;
        conversion(result);
        $fdisplay(out, "%.6f %0d", level, result);
      end
      $fclose(file);
    end else if ($test$plusargs("tone")) begin
      repeat (WARMUP) conversion(result);
      for (int n = 0; n < samples; n++) begin
        conversion(result);
        $fdisplay(out, "%0d %0d", n, result);
      end
    end else if ($test$plusargs("trim")) begin
      for (int t = 0; t < 16; t++) begin
        trim = 4'(t);
        repeat (WARMUP) conversion(result);
        for (int n = 0; n < samples; n++) begin
          conversion(result);
          $fdisplay(out, "%0d %0d", t, result);
        end
      end
    end else $fatal(1, "give +levels=FILE, +tone or +trim");

    // the sampler's feedthrough at every code, for the trim report
    for (int t = 0; t < 16; t++)
      $fdisplay(out, "feedthrough %0d %.3f", t, dut.sampler.feedthrough_db(t, temperature, frequency));
    $fclose(out);
    $finish;
  end

endmodule
