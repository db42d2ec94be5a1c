module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       test_hold,
    input  logic       dhi,
    input  logic       dlo,
    output logic       bs,
    output logic       bt,
    output logic       br,
    output logic       a_sv,
    output logic       a_sa,
    output logic       a_fo,
    output logic       a_co,
    output logic       a_rp,
    output logic       a_rn,
    output logic       a_rz,
    output logic       a_fz,
    output logic       b_sv,
    output logic       b_sa,
    output logic       b_fo,
    output logic       b_co,
    output logic       b_rp,
    output logic       b_rn,
    output logic       b_rz,
    output logic       b_fz,
    output logic       ck,
    output logic       cm1,
    output logic       cm2,
    output logic       pump,
    output logic       eq,
    output logic [9:0] code,
    output logic       valid
);

  localparam int FRAME = 250;
  localparam int FIRST_STROBE = 10;
  localparam int STROBE_PERIOD = 8;
  localparam int DECISIONS = 10;
  localparam int HOLD_DECISIONS = 14;
  localparam int FORCED_DECISIONS = 4;

  // the first frame after reset starts after exactly 150 periods of track
  localparam logic [7:0] COUNT_AFTER_RESET = 8'd100;

  // switch order within a set: sv sa fo co rp rn rz fz
  localparam logic [7:0] SET_OFF = 8'b0000_0000;
  localparam logic [7:0] SET_RESET = 8'b1000_0011;
  localparam logic [7:0] SET_AROUND = 8'b0111_0000;
  localparam logic [7:0] SET_SAMPLE = 8'b1011_0000;
  localparam logic [7:0] SET_OPEN = 8'b0011_0000;
  localparam logic [7:0] SET_HELD = 8'b0010_0000;
  localparam logic [7:0] SA_SWITCH = 8'b0100_0000;
  localparam logic [7:0] CO_SWITCH = 8'b0001_0000;

  logic [7:0] count;
  logic [7:0] count_next;
  logic       ready;
  logic       convert;
  logic       hold;
  logic       convert_next;
  logic       hold_next;
  logic       cm_select;
  logic       strobe;
  logic       equalize;
  logic       equalize_done;

  logic signed [1:0]  decision;
  logic               accumulate;
  logic signed [11:0] sum;
  logic [3:0]         index;

  logic [7:0] set_a;
  logic [7:0] set_b;
  logic [7:0] set_a_next;
  logic [7:0] set_b_next;
  logic       bs_next;
  logic       bt_next;
  logic       br_next;
  logic       ck_next;
  logic       strobe_now;
  logic       register_now;
  logic       finish_now;

  // frame timing
  always_comb begin
    count_next = (count == 8'(FRAME - 1)) ? 8'd0 : count + 8'd1;
    convert_next = (count_next == 0) ? enable : convert;
    hold_next = (count_next == 0) ? test_hold : hold;
  end

  function automatic logic [7:0] reference_switches(input logic signed [1:0] d);
    if (d > 0) return 8'b0110_1000;
    if (d < 0) return 8'b0110_0100;
    return 8'b0110_0010;
  endfunction

  // phase schedule for the period that starts at the next edge
  always_comb begin
    int p;
    int last;
    int phase;
    int offset;
    logic [7:0] amplify;
    logic [7:0] sample;

    p = int'(count_next);
    last = FIRST_STROBE + STROBE_PERIOD * ((hold_next ? HOLD_DECISIONS : DECISIONS) - 1);

    bs_next = 1'b1;
    bt_next = 1'b0;
    br_next = hold_next;
    ck_next = 1'b0;
    set_a_next = SET_RESET;
    set_b_next = SET_AROUND;
    strobe_now = 1'b0;
    register_now = 1'b0;
    finish_now = 1'b0;
    phase = 0;
    offset = 0;
    amplify = SET_OFF;
    sample = SET_OFF;

    if (convert_next) begin
      bs_next = !(p <= FIRST_STROBE + 1);
      bt_next = (p >= 3) && (p <= FIRST_STROBE);
      br_next = hold_next || ((p >= 4) && (p <= FIRST_STROBE + 1));

      // A set releases its s-plates first. Its references and Cs o-plate switches open a period
      // later and Cf stays on the output, so no o-plate switch injects signal-dependent charge
      // into a summing node that is still connected.
      if (p == 1) begin
        set_a_next = SET_OFF;
        set_b_next = SET_OPEN;
      end else if (p == last + 1) begin
        set_a_next = SET_OFF;
        set_b_next = SET_HELD;
      end else if (p >= 2 && p <= last) begin
        offset = (p - 2) % STROBE_PERIOD;
        phase = (p - 2) / STROBE_PERIOD;
        if (p >= FIRST_STROBE && offset == 0) begin
          // at the strobe only the sampling set's s-plates open
          phase = phase - 1;
          offset = STROBE_PERIOD;
          strobe_now = 1'b1;
        end else if (p >= FIRST_STROBE && offset == 1) begin
          phase = phase - 1;
          offset = STROBE_PERIOD + 1;
          register_now = 1'b1;
        end

        amplify = (phase == 0) ? SET_AROUND : reference_switches(decision);
        if (offset == STROBE_PERIOD + 1) begin
          amplify = amplify & ~SA_SWITCH;
          sample = SET_HELD;
        end else if (offset == STROBE_PERIOD) sample = SET_OPEN;
        else if (offset == 2 && phase >= 2) sample = SET_SAMPLE & ~CO_SWITCH;
        else sample = SET_SAMPLE;

        if (phase % 2 == 0) begin
          set_a_next = amplify;
          set_b_next = sample;
        end else begin
          set_a_next = sample;
          set_b_next = amplify;
        end
        ck_next = strobe_now;
      end else if (p == last + 2) begin
        finish_now = 1'b1;
      end

      if (p == last + 1) register_now = 1'b1;
    end
  end

  // decision, forced to zero for the first decisions in test_hold
  logic signed [1:0] decision_in;
  always_comb begin
    if (hold && index < 4'(FORCED_DECISIONS)) decision_in = 2'sd0;
    else if (dhi) decision_in = 2'sd1;
    else if (!dlo) decision_in = -2'sd1;
    else decision_in = 2'sd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= COUNT_AFTER_RESET;
      ready <= 1'b0;
      convert <= 1'b0;
      hold <= 1'b0;
      bs <= 1'b1;
      bt <= 1'b0;
      br <= 1'b0;
      strobe <= 1'b0;
      set_a <= SET_RESET;
      set_b <= SET_RESET;
      decision <= 2'sd0;
      accumulate <= 1'b0;
      sum <= 12'sd0;
      index <= 4'd0;
      code <= 10'd0;
      valid <= 1'b0;
    end else begin
      count <= count_next;
      ready <= 1'b1;
      convert <= convert_next;
      hold <= hold_next;
      bs <= bs_next;
      bt <= bt_next;
      br <= br_next;
      strobe <= ck_next;
      valid <= 1'b0;

      // set b goes from reset to the ota through one open period
      if (!ready) begin
        set_a <= SET_RESET;
        set_b <= SET_OFF;
      end else begin
        set_a <= set_a_next;
        set_b <= set_b_next;
      end

      if (count_next == 0) begin
        sum <= 12'sd0;
        index <= 4'd0;
      end

      // The decision enters the sum a period after it is registered, because the comparators
      // leave too little of their period for the carry through twelve bits.
      accumulate <= register_now && strobe;
      if (register_now && strobe) begin
        decision <= decision_in;
        index <= index + 4'd1;
      end
      if (accumulate) sum <= (sum <<< 1) + {{10{decision[1]}}, decision};

      // the last decision is still on its way into the sum
      if (finish_now) begin
        code <= 10'(((sum <<< 1) + {{10{decision[1]}}, decision} + 12'sd1024) >>> 1);
        valid <= 1'b1;
      end
    end
  end

  assign ck = strobe;

  // The summing nodes float while no set is around the ota, and the release of the last set
  // leaves a signal-dependent difference on the ota's input capacitance that the next set would
  // take as charge. eq shorts them in the first half of that period only, ended by a falling-edge
  // flop rather than by gating with clk, so no glitch can coincide with the next set's make.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) equalize <= 1'b0;
    else equalize <= register_now;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) equalize_done <= 1'b0;
    else equalize_done <= equalize;
  end

  assign eq = equalize & !equalize_done;

  // cmfb phases, one dead period after each strobe
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cm1 <= 1'b0;
      cm2 <= 1'b0;
      cm_select <= 1'b0;
    end else if (count_next[2:0] == 3'd3) begin
      cm1 <= 1'b0;
      cm2 <= 1'b0;
    end else if (count_next[2:0] == 3'd4) begin
      cm1 <= !cm_select;
      cm2 <= cm_select;
      cm_select <= !cm_select;
    end
  end

  // boost pulse in the gap after each strobe, where no set is settling
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pump <= 1'b0;
    else pump <= (count_next[2:0] == 3'd3);
  end

  assign {a_sv, a_sa, a_fo, a_co, a_rp, a_rn, a_rz, a_fz} = set_a;
  assign {b_sv, b_sa, b_fo, b_co, b_rp, b_rn, b_rz, b_fz} = set_b;

endmodule
