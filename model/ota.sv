`timescale 1ps / 1fs

// Folded-cascode ota with mdac sets A and B. Every voltage is differential, and the summing
// nodes sit at the input that the ota needs for its output. Each set's switches are, in order: sv sa fo co rp rn rz fz.
module ota
  import parameters::value;
(
    input  logic       clk,
    input  logic [7:0] set_a,
    input  logic [7:0] set_b,
    input  logic       bt,
    input  real        held,
    input  real        top_offset,
    input  real        top_amplitude,
    input  real        top_phase,
    input  real        frequency,
    input  real        vref,
    input  real        temperature,
    output real        out
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int SV = 7, SA = 6, FO = 5, CO = 4, RP = 3, RN = 2, RZ = 1, FZ = 0;

  // capacitors: set A's Cs and Cf, set B's Cs and Cf, the sampler's Cs
  localparam int CAPACITORS = 5;
  localparam int SAMPLER = 4;

  localparam int LEVELS = 13;

  real tau;
  real output_level[LEVELS];
  real input_level[LEVELS];
  real c_input;
  real noise;
  real c[CAPACITORS];
  real v[CAPACITORS];
  logic noisy;
  int seed;

  // present settling segment: out = final(t) + (start - final(t0)) exp(-(t - t0) / tau)
  real start;
  real start_time;
  real settled_at_start;
  real charge;
  real c_feedback;
  real c_total;
  real fixed_plates;
  logic sampler_plate;
  logic [7:0] last_a;
  logic [7:0] last_b;
  logic last_bt;

  initial begin
    if (int'(value("ota_levels")) != LEVELS) $fatal(1, "the ota table does not have %0d levels", LEVELS);
    for (int l = 0; l < LEVELS; l++) begin
      output_level[l] = value($sformatf("ota_output%0d_v", l));
      input_level[l] = value($sformatf("ota_input%0d_v", l));
    end
    tau = value("ota_tau_s");
    c_input = value("ota_c_input_f");
    noise = value("ota_noise_v");
    c[0] = value("mdac_cs_f");
    c[1] = value("mdac_cf_f");
    c[2] = c[0];
    c[3] = c[1];
    c[SAMPLER] = value("sampler_cs_f");
    foreach (v[i]) v[i] = 0.0;
    noisy = $test$plusargs("noise");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = seed + 202;
    out = 0.0;
    start = 0.0;
    start_time = 0.0;
    settled_at_start = 0.0;
    charge = 0.0;
    c_feedback = 0.0;
    c_total = 0.0;
    fixed_plates = 0.0;
    sampler_plate = 1'b0;
    last_a = 8'b1000_0011;
    last_b = 8'b1000_0011;
    last_bt = 1'b0;
  end

  function automatic real top(input real t);
    return top_offset + top_amplitude * $sin(2.0 * PI * frequency * t + top_phase);
  endfunction

  // the sampler's top plate as it was before the present edge
  real last_offset = 0.0;
  real last_amplitude = 0.0;
  real last_phase = 0.0;
  function automatic real last_top(input real t);
    return last_offset + last_amplitude * $sin(2.0 * PI * frequency * t + last_phase);
  endfunction

  // input that holds an output level, from the dc transfer: finite gain and offset
  function automatic real input_for(input real level);
    int l;
    l = 0;
    while (l < LEVELS - 2 && level > output_level[l + 1]) l++;
    return input_level[l] + (input_level[l + 1] - input_level[l]) * (level - output_level[l]) /
        (output_level[l + 1] - output_level[l]);
  endfunction

  // the island's charge equation, sum(C (v_sum - u)) + C_in v_sum = Q, solved for the output
  function automatic real final_value(input real t);
    real plates, result;
    plates = fixed_plates + (sampler_plate ? c[SAMPLER] * top(t) : 0.0);
    if (c_total == 0.0) return start;
    if (c_feedback == 0.0) return (charge + plates > 0.0) ? -1.0 : 1.0;
    result = -(charge + plates) / c_feedback;
    repeat (4) result = -(charge + plates - c_total * input_for(result)) / c_feedback;
    return result;
  endfunction

  function automatic real output_at(input real t);
    return final_value(t) + (start - settled_at_start) * $exp(-(t - start_time) / tau);
  endfunction

  function automatic real plate(input logic [7:0] set, input int o_switch, input real output_now);
    if (set[o_switch]) return output_now;
    if (set[RP]) return vref;
    if (set[RN]) return -vref;
    return 0.0;
  endfunction

  function automatic logic driven(input logic [7:0] set, input int capacitor);
    if (capacitor % 2 == 0) return set[CO] || set[RP] || set[RN] || set[RZ];
    return set[FO] || set[FZ];
  endfunction

  // value at the clock edge, before the sequencer's outputs move
  real edge_time = -1.0;
  always @(posedge clk) begin
    edge_time = $realtime * 1e-12;
    out = output_at(edge_time);
  end

  // Every switch moves at a clock edge, where the output was taken before the move, because the
  // sampler's top plate may already have changed.
  // capacitor i of a set configuration: on the summing nodes, and its o-plate's driver
  function automatic logic on_island(input logic [7:0] set, input int i);
    return set[SA] && driven(set, i);
  endfunction

  function automatic real driver(input logic [7:0] set, input int i, input real output_now);
    return plate(set, i % 2 == 0 ? CO : FO, output_now);
  endfunction

  // summing-node voltage from the island's charge: sum(C (v_sum - u)) + C_in v_sum = Q
  function automatic real summing_node(input real t, input real output_now);
    real plates;
    if (c_total == 0.0) return 0.0;
    plates = fixed_plates + c_feedback * output_now + (sampler_plate ? c[SAMPLER] * last_top(t) : 0.0);
    return (charge + plates) / c_total;
  endfunction

  // A set's capacitors keep their voltage (o-plate minus s-plate) while a plate floats. The island
  // on the summing nodes keeps its charge while its members change, and eq clears it whenever it
  // empties.
  always @(set_a or set_b or bt or top_offset or top_amplitude or top_phase) begin
    real t, now, summing, kt;
    logic [7:0] was[2];
    logic [7:0] set[2];
    logic leaving, joining;
    t = $realtime * 1e-12;
    now = (t == edge_time) ? out : output_at(t);
    summing = summing_node(t, now);
    kt = BOLTZMANN * (temperature + 273.15);
    was[0] = last_a;
    was[1] = last_b;
    set[0] = set_a;
    set[1] = set_b;

    for (int i = 0; i < 4; i++) begin
      leaving = on_island(was[i / 2], i) && !on_island(set[i / 2], i);
      joining = !on_island(was[i / 2], i) && on_island(set[i / 2], i);
      if (on_island(was[i / 2], i)) v[i] = driver(was[i / 2], i, now) - summing;
      else if (was[i / 2][SV] && driven(was[i / 2], i)) v[i] = driver(was[i / 2], i, now);
      if (leaving) charge -= c[i] * (summing - driver(was[i / 2], i, now));
      if (joining) charge -= c[i] * v[i];
    end
    if (last_bt && !bt) charge -= c[SAMPLER] * (summing - last_top(t));
    if (!last_bt && bt) charge -= c[SAMPLER] * held;

    // a set that leaves vcm keeps the kT/C of both its capacitors, and the ota's noise if it
    // held the output
    for (int s = 0; s < 2; s++)
      if (was[s][SV] && !set[s][SV] && noisy) begin
        real n;
        n = $dist_normal(seed, 0, 1000000) * 1e-6 * $sqrt(2.0 * kt / (c[2 * s] + c[2 * s + 1]));
        if (was[s][CO] || was[s][FO]) n += $dist_normal(seed, 0, 1000000) * 1e-6 * noise;
        v[2 * s] -= n;
        v[2 * s + 1] -= n;
      end

    // the new island
    c_feedback = 0.0;
    c_total = 0.0;
    fixed_plates = 0.0;
    for (int i = 0; i < 4; i++)
      if (on_island(set[i / 2], i)) begin
        c_total += c[i];
        if (set[i / 2][i % 2 == 0 ? CO : FO]) c_feedback += c[i];
        else fixed_plates += c[i] * driver(set[i / 2], i, 0.0);
      end
    sampler_plate = bt;
    if (bt) c_total += c[SAMPLER];
    if (c_total == 0.0) charge = 0.0;
    else c_total += c_input;

    start = now;
    start_time = t;
    last_a = set_a;
    last_b = set_b;
    last_bt = bt;
    last_offset = top_offset;
    last_amplitude = top_amplitude;
    last_phase = top_phase;
    settled_at_start = final_value(t);
  end

endmodule
