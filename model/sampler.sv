`timescale 1ps / 1fs

// Wheatstone sampler. The input is a tone (offset, amplitude, frequency, phase) and every
// voltage is differential.
module sampler
  import parameters::value;
(
    input  real        offset,
    input  real        amplitude,
    input  real        frequency,
    input  real        phase,
    input  real        temperature,
    input  logic       bs,
    input  logic       br,
    input  logic [3:0] trim,
    output real        held,
    output real        top_offset,
    output real        top_amplitude,
    output real        top_phase
);

  localparam real PI = 3.14159265358979;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam int TEMPERATURES = 3;
  localparam int LEVELS = 10;
  localparam int SWING_POINTS = 32;

  real gain;
  real f3db;
  real delay;
  real hd2;
  real hd2_phase;
  real hd3;
  real hd3_phase;
  real hd_amplitude;
  real cs;
  real r_iso;
  real r2;
  real pin_ratio;
  real dynamic_in_phase;
  real dynamic_quadrature;
  real dynamic_hz;
  real table_temperature[TEMPERATURES];
  real level[LEVELS];
  real r_trim[16][TEMPERATURES];
  real r_switch[16][TEMPERATURES];
  real r_trim1[16][TEMPERATURES][LEVELS];
  real r_switch1[16][TEMPERATURES][LEVELS];
  real timing[LEVELS];
  logic noisy;
  int seed;

  initial begin
    gain = value("sampler_gain");
    f3db = value("sampler_f3db_hz");
    delay = value("sampler_delay_s") * 1e12;
    hd2 = value("sampler_hd2");
    hd2_phase = value("sampler_hd2_phase");
    hd3 = value("sampler_hd3");
    hd3_phase = value("sampler_hd3_phase");
    hd_amplitude = value("sampler_hd_amplitude_v");
    cs = value("sampler_cs_f");
    r_iso = value("bridge_r_iso_ohm");
    r2 = value("bridge_r2_ohm");
    pin_ratio = value("bridge_pin_ratio");
    dynamic_in_phase = value("feedthrough_dynamic_in_phase");
    dynamic_quadrature = value("feedthrough_dynamic_quadrature");
    dynamic_hz = value("feedthrough_dynamic_hz");
    if (int'(value("bridge_levels")) != LEVELS) $fatal(1, "the bridge tables do not have %0d levels", LEVELS);
    for (int l = 0; l < LEVELS; l++) begin
      level[l] = value($sformatf("bridge_level%0d_v", l));
      timing[l] = value($sformatf("bridge_timing_correction%0d", l));
    end
    for (int t = 0; t < TEMPERATURES; t++) begin
      table_temperature[t] = value($sformatf("bridge_temperature%0d_c", t));
      for (int c = 0; c < 16; c++) begin
        r_trim[c][t] = value($sformatf("bridge_r_code%0d_%0d_ohm", c, t));
        r_switch[c][t] = value($sformatf("bridge_r_switch%0d_%0d_ohm", c, t));
        for (int l = 0; l < LEVELS; l++) begin
          r_trim1[c][t][l] = value($sformatf("bridge_r1_%0d_%0d_%0d_ohm", c, t, l));
          r_switch1[c][t][l] = value($sformatf("bridge_r_switch1_%0d_%0d_%0d_ohm", c, t, l));
        end
      end
    end
    noisy = $test$plusargs("noise");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    seed = seed + 101;
  end

  // piecewise linear between the three temperatures of the tables
  function automatic real interpolate(input real cold, input real room, input real hot, input real t);
    if (t > table_temperature[1])
      return room + (hot - room) * (t - table_temperature[1]) / (table_temperature[2] - table_temperature[1]);
    return cold + (room - cold) * (t - table_temperature[0]) / (table_temperature[1] - table_temperature[0]);
  endfunction

  // bridge 1 sees the input, so its switches' resistance follows the level
  function automatic real at_level(input int code, input int which, input real t, input real v);
    int l;
    real fraction, cold, room, hot;
    real below[TEMPERATURES];
    real above[TEMPERATURES];
    v = (v < 0.0) ? -v : v;
    l = 0;
    while (l < LEVELS - 2 && v > level[l + 1]) l++;
    fraction = (v - level[l]) / (level[l + 1] - level[l]);
    if (fraction > 1.0) fraction = 1.0;
    for (int k = 0; k < TEMPERATURES; k++) begin
      below[k] = which ? r_switch1[code][k][l] : r_trim1[code][k][l];
      above[k] = which ? r_switch1[code][k][l + 1] : r_trim1[code][k][l + 1];
    end
    cold = below[0] + (above[0] - below[0]) * fraction;
    room = below[1] + (above[1] - below[1]) * fraction;
    hot = below[2] + (above[2] - below[2]) * fraction;
    return interpolate(cold, room, hot, t);
  endfunction

  // Hold residue of the two bridges at the pins for a level v there. Each bridge balances where
  // r_sw = r(code) and leaves about (r_sw - r) / 2r, bridge 2 at the input common mode.
  function automatic real residue(input int code, input real t, input real v);
    real g1, h1, g2, h2, y2, load, y1;
    g1 = 1.0 / at_level(code, 0, t, v);
    h1 = 1.0 / at_level(code, 1, t, v);
    g2 = 1.0 / interpolate(r_trim[code][0], r_trim[code][1], r_trim[code][2], t);
    h2 = 1.0 / interpolate(r_switch[code][0], r_switch[code][1], r_switch[code][2], t);

    // bridge 2 loads bridge 1 through r2, and bridge 1 loads the input through r_iso
    y2 = 4.0 * g2 * h2 / (g2 + h2);
    load = 1.0 / (r2 + 1.0 / y2);
    y1 = (g1 + h1) - (g1 - h1) * (g1 - h1) / (g1 + h1 + load);
    return (1.0 / (1.0 + r_iso * y1)) * ((g1 - h1) / (g1 + h1 + load)) * (1.0 / (1.0 + r2 * y2))
        * ((g2 - h2) / (g2 + h2));
  endfunction

  // The bridges close 48 ns before the strobe, and their gate charge has not left vgh and the
  // switches' body by then. What that adds to the residue at a dc level is taken from the
  // reset code for every code.
  function automatic real held_residue(input int code, input real t, input real v);
    int l;
    real fraction, magnitude;
    magnitude = (v < 0.0) ? -v : v;
    l = 0;
    while (l < LEVELS - 2 && magnitude > level[l + 1]) l++;
    fraction = (magnitude - level[l]) / (level[l + 1] - level[l]);
    if (fraction > 1.0) fraction = 1.0;
    return residue(code, t, v) + timing[l] + (timing[l + 1] - timing[l]) * fraction;
  endfunction

  // fundamental of the residue over a tone's swing at the pins
  function automatic real swing_residue(input int code, input real t, input real peak);
    real sum, angle;
    sum = 0.0;
    for (int k = 0; k < SWING_POINTS; k++) begin
      angle = (k + 0.5) * PI / (2.0 * SWING_POINTS);
      sum += residue(code, t, peak * $sin(angle)) * $sin(angle) ** 2;
    end
    return 2.0 * sum / SWING_POINTS;
  endfunction

  // Paths that the static bridges do not describe (capacitive coupling, the bridge nodes'
  // own delays) are taken as one term that grows with frequency and does not follow the trim.
  function automatic real feedthrough_in_phase(input int code, input real t, input real f, input real peak);
    return swing_residue(code, t, pin_ratio * peak) + dynamic_in_phase * f / dynamic_hz;
  endfunction

  function automatic real feedthrough_quadrature(input real f);
    return dynamic_quadrature * f / dynamic_hz;
  endfunction

  function automatic real feedthrough_db(input int code, input real t, input real f);
    return 10.0 * $log10(feedthrough_in_phase(code, t, f, 0.5) ** 2 + feedthrough_quadrature(f) ** 2);
  endfunction

  // track response, first order
  function automatic real track_magnitude(input real f);
    return gain / $sqrt(1.0 + (f / f3db) ** 2);
  endfunction

  function automatic real track_phase(input real f);
    return -$atan(f / f3db);
  endfunction

  function automatic real tone(input real t);
    real angle, fundamental, ratio;
    angle = 2.0 * PI * frequency * t + phase + track_phase(frequency);
    fundamental = amplitude * track_magnitude(frequency);

    // junction capacitance: HD2 grows with amplitude, HD3 with its square
    ratio = fundamental / hd_amplitude;
    return gain * offset + fundamental * ($sin(angle)
        + hd2 * ratio * $sin(2.0 * angle + hd2_phase)
        + hd3 * ratio * ratio * $sin(3.0 * angle + hd3_phase));
  endfunction

  // top-plate voltage as a tone, for the summing-node charge
  always @* begin
    real ft, angle;
    if (br) begin
      ft = feedthrough_in_phase(int'(trim), temperature, frequency, amplitude);
      top_offset = pin_ratio * offset * held_residue(int'(trim), temperature, pin_ratio * offset);
      top_amplitude = pin_ratio * amplitude * $sqrt(ft ** 2 + feedthrough_quadrature(frequency) ** 2);
      top_phase = phase + $atan2(feedthrough_quadrature(frequency), ft);
    end else begin
      top_offset = gain * offset;
      top_amplitude = amplitude * track_magnitude(frequency);
      top_phase = phase + track_phase(frequency);
    end
  end

  // sampling instant: the bottom plates open after the driver's delay
  always @(negedge bs) begin
    real t, top;
    #(delay);
    t = $realtime * 1e-12;
    top = br ? top_offset + top_amplitude * $sin(2.0 * PI * frequency * t + top_phase) : tone(t);
    held = top;
    if (noisy) held += $dist_normal(seed, 0, 1000000) * 1e-6 * $sqrt(2.0 * BOLTZMANN * (temperature + 273.15) / cs);
  end

  initial held = 0.0;

endmodule
