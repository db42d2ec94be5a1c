`timescale 1ps / 1fs

// StrongARM comparator with a second input pair for its threshold
module comparator
  import parameters::value;
#(
    parameter string NAME = "comparator"
) (
    input  logic ck,
    input  real  in,
    input  real  threshold,
    output logic q
);

  real offset;

  initial begin
    offset = value({NAME, "_offset_v"});
    q = 1'b0;
  end

  always @(posedge ck) q <= (in - threshold - offset) > 0.0;

endmodule
