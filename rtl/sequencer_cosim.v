// Keep one input vector and outputs of at most 32 bits each. d_cosim maps the
// first node of a list to the msb, Verilator orders top-level ports by width,
// and the shim tests output bits with (1 << i). mk/sequencer.mk checks the order.
module sequencer_cosim (
    input  wire [5:0]  inputs,
    output wire [10:0] result,
    output wire [23:0] controls
);

  sequencer core (
      .clk(inputs[5]),
      .rst_n(inputs[4]),
      .enable(inputs[3]),
      .test_hold(inputs[2]),
      .dhi(inputs[1]),
      .dlo(inputs[0]),
      .bs(controls[23]),
      .bt(controls[22]),
      .br(controls[21]),
      .a_sv(controls[20]),
      .a_sa(controls[19]),
      .a_fo(controls[18]),
      .a_co(controls[17]),
      .a_rp(controls[16]),
      .a_rn(controls[15]),
      .a_rz(controls[14]),
      .a_fz(controls[13]),
      .b_sv(controls[12]),
      .b_sa(controls[11]),
      .b_fo(controls[10]),
      .b_co(controls[9]),
      .b_rp(controls[8]),
      .b_rn(controls[7]),
      .b_rz(controls[6]),
      .b_fz(controls[5]),
      .ck(controls[4]),
      .cm1(controls[3]),
      .cm2(controls[2]),
      .pump(controls[1]),
      .eq(controls[0]),
      .code(result[10:1]),
      .valid(result[0])
  );

endmodule
