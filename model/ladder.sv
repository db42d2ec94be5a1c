`timescale 1ps / 1fs

// resistor string from vrefp to vrefn, taps as fractions of the span
module ladder
  import parameters::value;
(
    input  real vrefp,
    input  real vrefn,
    output real thh,
    output real thl
);

  real high;
  real low;

  initial begin
    high = value("ladder_high_fraction");
    low = value("ladder_low_fraction");
  end

  always @* begin
    thh = vrefn + high * (vrefp - vrefn);
    thl = vrefn + low * (vrefp - vrefn);
  end

endmodule
