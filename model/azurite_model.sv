`timescale 1ps / 1fs

// The converter: the blocks joined by the sequencer's own RTL
module azurite_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       test_hold,
    input  logic [3:0] trim,
    input  real        offset,
    input  real        amplitude,
    input  real        frequency,
    input  real        phase,
    input  real        vrefp,
    input  real        vrefn,
    input  real        temperature,
    output logic [9:0] code,
    output logic       valid
);

  logic bs, bt, br, ck, cm1, cm2, pump, eq;
  logic [7:0] set_a;
  logic [7:0] set_b;
  logic dhi, dlo;
  real held, top_offset, top_amplitude, top_phase;
  real out, thh, thl;

  sequencer sequencer (
      .clk, .rst_n, .enable, .test_hold, .dhi, .dlo, .bs, .bt, .br,
      .a_sv(set_a[7]), .a_sa(set_a[6]), .a_fo(set_a[5]), .a_co(set_a[4]),
      .a_rp(set_a[3]), .a_rn(set_a[2]), .a_rz(set_a[1]), .a_fz(set_a[0]),
      .b_sv(set_b[7]), .b_sa(set_b[6]), .b_fo(set_b[5]), .b_co(set_b[4]),
      .b_rp(set_b[3]), .b_rn(set_b[2]), .b_rz(set_b[1]), .b_fz(set_b[0]),
      .ck, .cm1, .cm2, .pump, .eq, .code, .valid
  );

  sampler sampler (
      .offset, .amplitude, .frequency, .phase, .temperature, .bs, .br, .trim,
      .held, .top_offset, .top_amplitude, .top_phase
  );

  ota ota (
      .clk, .set_a, .set_b, .bt, .held, .top_offset, .top_amplitude, .top_phase, .frequency,
      .vref(vrefp - vrefn), .temperature, .out
  );

  ladder ladder (.vrefp, .vrefn, .thh, .thl);

  comparator #(.NAME("comparator_high")) high (.ck, .in(out), .threshold(thh - thl), .q(dhi));
  comparator #(.NAME("comparator_low")) low (.ck, .in(out), .threshold(thl - thh), .q(dlo));

endmodule
