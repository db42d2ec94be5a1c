// Keep one input vector and outputs of at most 32 bits each. d_cosim maps the
// first node of a list to the msb, Verilator orders top-level ports by width,
// and the shim tests output bits with (1 << i). mk/sequencer.mk checks the order.
module sequencer_cosim (
    input  wire [5:0]  inputs,
    output wire [10:0] result,
    output wire [22:0] controls
);

  sequencer core (
      .clk(inputs[5]),
      .rst_n(inputs[4]),
      .enable(inputs[3]),
      .test_hold(inputs[2]),
      .dhi(inputs[1]),
      .dlo(inputs[0]),
      .bs(controls[22]),
      .bt(controls[21]),
      .br(controls[20]),
      .a_sv(controls[19]),
      .a_sa(controls[18]),
      .a_fo(controls[17]),
      .a_co(controls[16]),
      .a_rp(controls[15]),
      .a_rn(controls[14]),
      .a_rz(controls[13]),
      .a_fz(controls[12]),
      .b_sv(controls[11]),
      .b_sa(controls[10]),
      .b_fo(controls[9]),
      .b_co(controls[8]),
      .b_rp(controls[7]),
      .b_rn(controls[6]),
      .b_rz(controls[5]),
      .b_fz(controls[4]),
      .ck(controls[3]),
      .cm1(controls[2]),
      .cm2(controls[1]),
      .pump(controls[0]),
      .code(result[10:1]),
      .valid(result[0])
  );

endmodule
