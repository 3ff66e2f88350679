// Logic bench: tura_digital with the calibration models, phase monitors and a link.
//
// Each case starts from reset and drives the lane through the host port only, while the models
// stand in for Rref, the comparator offsets, the phase monitors and the bench phases with their
// errors (E1 unless a case sets others). Every failed check prints its case and name; the bench
// ends with the failure and case counts.

module tb_logic;

  import tura_pkg::*;

  timeunit 1ps;
  timeprecision 1fs;

  localparam int unsigned TrimBits  = 7;
  localparam int unsigned TrimMid   = 1 << (TrimBits - 1);
  localparam real         WordTime  = 1280.0e-12;
  localparam real         TrimStep  = 1.0e-3;

  // 4 sigma of an 8-fin input pair, sqrt(2) x 30 mV / sqrt(8) = 15 mV, and 0.4 mV more so that
  // the threshold falls between two trim codes
  localparam real Offset4Sigma = 60.4e-3;

  // Lane logic, host and calibration models

  logic        rst = 1'b1;
  logic [31:0] host_word = 32'ha5c3_0f96;
  logic [15:0] data;
  logic [31:0] rx_link, rx_word;
  logic        rx_valid;
  logic [31:0] inject = '0;
  logic [31:0] mode;
  logic [6:0]  zpu, zpd;
  logic [2:0]  stop = '0;
  logic        eye_start;
  int          eye_bits;

  assign rx_word = rx_link ^ inject;

  // Eyes for the host, from the lane model only

`ifdef TURA_MODEL_LANE
  logic eye_done;
  real  eye_height, eye_width, eye_centre;
  int   eye_folded, eye_errors;
`else
  logic eye_done = 1'b0;
  real  eye_height = 0.0, eye_width = 0.0;
  int   eye_folded = 0, eye_errors = 0;
`endif

`include "tura_model_logic.svh"

  // Link from data_o back to the checker

`ifdef TURA_MODEL_LANE
  tura_model_lane u_link (
    .clk_half_i   (c1),
    .clk_word_i   (cw),
    .data_i       (data),
    .mode_i       (mode),
    .zpu_i        (zpu),
    .zpd_i        (zpd),
    .slot_shift_i (slot_shift),
    .rx_word_o    (rx_link),
    .rx_valid_o   (rx_valid),
    .eye_start_i  (eye_start),
    .eye_bits_i   (eye_bits),
    .eye_done_o   (eye_done),
    .eye_height_o (eye_height),
    .eye_width_o  (eye_width),
    .eye_centre_o (eye_centre),
    .eye_bits_o   (eye_folded),
    .eye_errors_o (eye_errors)
  );
  initial $display("link: tura_model_lane");
`else
  logic_bench_loopback u_link (
    .clk_half_i (c1),
    .clk_word_i (cw),
    .data_i     (data),
    .mode_i     (mode),
    .zpu_i      (zpu),
    .zpd_i      (zpd),
    .rx_word_o  (rx_link),
    .rx_valid_o (rx_valid)
  );
  initial $display("link: logic_bench_loopback, a stand-in serial loopback (no FFE, codes or channel)");
`endif

  // Bookkeeping

  int    failures = 0;
  int    cases = 0;
  string case_name = "start";
  real   default_rref;
  real   default_pd_offset;

  function automatic void check(string name, bit condition, string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s: %s", case_name, name, detail);
    end
  endfunction

  task automatic read_status(output logic [31:0] status);
    u_host.read(RegStatus, status);
  endtask

  function automatic state_e state_of(logic [31:0] status);
    return state_e'(status[StatState +: 4]);
  endfunction

  // Waits until the sequencer is in `target`, for at most `limit` word clocks
  task automatic wait_state(state_e target, int limit, output int words, output bit reached);
    reached = 1'b0;
    for (words = 0; words < limit; words++) begin
      @(negedge cw);
      if (u_digital.state == target) begin
        reached = 1'b1;
        break;
      end
    end
  endtask

  task automatic wait_locked(int limit, output int words, output bit locked);
    locked = 1'b0;
    for (words = 0; words < limit; words++) begin
      @(negedge cw);
      if (u_digital.checker_locked) begin
        locked = 1'b1;
        break;
      end
    end
  endtask

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Cells

  function automatic int count_mode(logic [31:0] modes, mode_e which);
    int count = 0;
    for (int n = 0; n < NumCells; n++) count += int'(modes[2 * n +: 2] == which);
    return count;
  endfunction

  function automatic string modes_text(logic [31:0] modes);
    return $sformatf("%0d pre, %0d post, %0d main, %0d high impedance", count_mode(modes, ModePre),
                     count_mode(modes, ModePost), count_mode(modes, ModeMain),
                     count_mode(modes, ModeHighZ));
  endfunction

  function automatic bit modes_are(int pre, int post);
    return count_mode(mode, ModePre) == pre && count_mode(mode, ModePost) == post &&
           count_mode(mode, ModeMain) == NumCells - pre - post;
  endfunction

  // Leg tables, as the replica model read them. R(c) is r_cal at code c and R(c + 0.5) is
  // r_cal_half, and the ideal code of a resistance is interpolated between those points.

  function automatic real leg(bit pull_up, real code);
    int  c = int'($floor(code));
    real fraction = code - real'(c);
    real at, half, next;
    at   = pull_up ? u_replica.pu_cal[c] : u_replica.pd_cal[c];
    half = pull_up ? u_replica.pu_half[c] : u_replica.pd_half[c];
    next = c < 127 ? (pull_up ? u_replica.pu_cal[c + 1] : u_replica.pd_cal[c + 1]) : half;
    if (fraction < 0.5) return at + fraction / 0.5 * (half - at);
    return half + (fraction - 0.5) / 0.5 * (next - half);
  endfunction

  function automatic real ideal_code(bit pull_up, real resistance);
    real low = 0.0, high = 127.0, middle;
    repeat (40) begin
      middle = (low + high) / 2.0;
      if (leg(pull_up, middle) > resistance) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // What the search should store: one above the largest code still too weak with the half finger
  function automatic int search_code(bit pull_up, real resistance);
    int found = 0;
    for (int c = 0; c < 128; c++) begin
      if ((pull_up ? u_replica.pu_half[c] : u_replica.pd_half[c]) > resistance) found = c;
    end
    return found + 1;
  endfunction

  // Global checks

  realtime last_code_change = 0;
  logic [6:0] last_zpu, last_zpd;
  logic [20:0] last_phase;
  logic [31:0] last_mode = '0;

  always @(negedge cw) begin
    if (!rst && (zpu !== last_zpu || zpd !== last_zpd)) begin
      check("codes_change_only_in_idle", last_mode == '0 && mode == '0,
            $sformatf("zpu %0d to %0d, zpd %0d to %0d while %s", last_zpu, zpu, last_zpd, zpd,
                      modes_text(mode)));
      last_code_change = $realtime;
    end
    if (!rst && {duty_i_o, duty_q_o, skew_q_o} !== last_phase) begin
      check("phase_codes_change_only_in_idle", last_mode == '0 && mode == '0,
            $sformatf("phase codes %h to %h while %s", last_phase, {duty_i_o, duty_q_o, skew_q_o},
                      modes_text(mode)));
      last_code_change = $realtime;
    end
    last_phase = {duty_i_o, duty_q_o, skew_q_o};
    if (!rst && last_mode == '0 && mode != '0) begin
      check("wake_after_code_change", $realtime - last_code_change >= 1000.0,
            $sformatf("cells drive %.0f ps after a code change", $realtime - last_code_change));
    end
    last_zpu  = zpu;
    last_zpd  = zpd;
    last_mode = mode;
  end

  // Cases

  task automatic start_case(string name);
    cases++;
    case_name = name;
    $display("case %0d: %s", cases, name);
    u_replica.rref          = default_rref;
    u_comparator.offset     = 0.0;
    u_comparator.noise      = 0.0;
    u_comparator.noise_state = 1;
    u_pd_comparator.offset  = default_pd_offset;
    u_phases.set_e1();
    stop   = '0;
    inject = '0;
    rst    = 1'b1;
    u_host.wait_words(4);
    @(negedge cw);
    rst = 1'b0;
    u_host.wait_words(2);
  endtask

  // Enables the lane and waits for active; returns the word clocks taken
  task automatic bring_up(output int taken, output bit reached);
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
    wait_state(StateActive, 400, taken, reached);
    taken += 1;
  endtask

  task automatic expect_codes(string name, int pu, int pd, int trim);
    logic [31:0] value;
    u_host.read(RegZcalCode, value);
    check(name, value[ZcalPu +: 7] == 7'(pu) && value[ZcalPd +: 7] == 7'(pd) &&
          value[ZcalTrim +: 8] == 8'(trim),
          $sformatf("zpu %0d, zpd %0d, trim %0d; expected %0d, %0d, %0d", value[ZcalPu +: 7],
                    value[ZcalPd +: 7], value[ZcalTrim +: 8], pu, pd, trim));
  endtask

  // Checker runs error-free for `count` words after a lock within `limit` words
  task automatic expect_clean_data(string name, int limit, int count);
    int          taken;
    bit          locked;
    logic [31:0] errors;
    wait_locked(limit, taken, locked);
    check({name, "_lock"}, locked, $sformatf("checker not locked within %0d word clocks", limit));
    u_host.write(RegErrors, '0);
    u_host.wait_words(count);
    u_host.read(RegErrors, errors);
    check({name, "_errors"}, errors == 0 && u_digital.checker_locked,
          $sformatf("%0d errors in %0d words, locked %0b", errors, count,
                    u_digital.checker_locked));
  endtask

  task automatic case_bring_up();
    int   taken;
    bit   reached;
    real  ideal_pd, ideal_pu;
    int   pd, pu;
    logic [31:0] status;

    start_case("bring_up");
    u_replica.rref = leg(0, 53.3);
    bring_up(taken, reached);
    check("active", reached, "no active state within 400 word clocks");
    $display("  bring-up: %0d word clocks from enable to active (%.0f ns, model)", taken,
             taken * WordTime * 1e9);
    read_status(status);
    check("status", status[StatCalDone] && !status[StatCalFailed] && !status[StatClockFault] &&
          !status[StatTimeout], $sformatf("status %h", status));

    pd = search_code(0, u_replica.rref);
    ideal_pd = ideal_code(0, u_replica.rref);
    pu = search_code(1, u_replica.pd_cal[pd]);
    ideal_pu = ideal_code(1, u_replica.pd_cal[pd]);
    expect_codes("codes", pu, pd, TrimMid);
    check("pulldown_nearest", magnitude(real'(zpd) - ideal_pd) <= 0.5,
          $sformatf("zpd %0d for an ideal code of %.2f", zpd, ideal_pd));
    check("pullup_nearest", magnitude(real'(zpu) - ideal_pu) <= 0.5,
          $sformatf("zpu %0d for an ideal code of %.2f", zpu, ideal_pu));
    check("preset0_all_main", modes_are(0, 0), modes_text(mode));
    expect_clean_data("prbs7", 64, 300);
  endtask

  task automatic case_rref_out_of_range();
    int          taken, limit;
    bit          reached;
    logic [31:0] status, value;
    real         rref_values[2];

    // above the weakest leg and below the strongest, with the half finger on
    rref_values[0] = 1.2 * u_replica.pd_cal[0];
    rref_values[1] = 0.8 * u_replica.pd_half[127];
    foreach (rref_values[i]) begin
      start_case(i == 0 ? "rref_above_range" : "rref_below_range");
      u_replica.rref = rref_values[i];
      u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
      wait_state(StateCalOffset, 160, taken, reached);
      check("calibration_starts", reached, "no offset search after the clock check");
      limit = 4 * int'(TimeoutsReset[TimeoutCalibrate +: 8]);
      taken = 0;
      while (taken < limit + 4 && !u_digital.cal_failed) begin
        u_host.wait_words(1);
        taken++;
      end
      read_status(status);
      check("failed_within_timeout", status[StatCalFailed] && taken <= limit,
            $sformatf("Rref %.0f ohm: failed %0b after %0d word clocks (time-out %0d)",
                      u_replica.rref, status[StatCalFailed], taken, limit));
      u_host.wait_words(40);
      read_status(status);
      check("waits_in_idle", state_of(status) == StateIdle && !status[StatCalDone],
            $sformatf("Rref %.0f ohm: state %0d, status %h", u_replica.rref, state_of(status),
                      status));
      check("cells_high_impedance", mode == '0, modes_text(mode));
      expect_codes("reset_codes_kept", CodeReset, CodeReset, TrimMid);
      u_host.read(RegControl, value);
      check("idle_bit_set", value[CtrlIdle], $sformatf("control %h", value));
    end

    // A search that runs out of time fails the same way
    start_case("calibration_timeout");
    u_host.write(RegTimeouts, 32'h0040_0420);
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
    wait_state(StateCalOffset, 160, taken, reached);
    taken = 0;
    while (taken < 40 && !u_digital.cal_failed) begin
      u_host.wait_words(1);
      taken++;
    end
    read_status(status);
    check("timeout_flag", status[StatCalFailed] && status[StatTimeout] && taken <= 17,
          $sformatf("failed %0b, time-out %0b after %0d word clocks (time-out 16)",
                    status[StatCalFailed], status[StatTimeout], taken));
    check("timeout_cells_high_impedance", mode == '0, modes_text(mode));
    expect_codes("timeout_codes_kept", CodeReset, CodeReset, TrimMid);
  endtask

  task automatic case_offset_4sigma();
    int          taken;
    bit          reached;
    real         offsets[2], residual;
    logic [31:0] value;
    real         ideal_pd;

    offsets[0] = Offset4Sigma;
    offsets[1] = -Offset4Sigma;
    foreach (offsets[i]) begin
      start_case(i == 0 ? "offset_plus_4sigma" : "offset_minus_4sigma");
      u_comparator.offset = offsets[i];
      u_replica.rref = leg(0, 53.3);
      ideal_pd = ideal_code(0, u_replica.rref);
      bring_up(taken, reached);
      check("active", reached, "no active state within 400 word clocks");
      u_host.read(RegZcalCode, value);
      residual = offsets[i] + (real'(value[ZcalTrim +: 8]) - real'(TrimMid)) * TrimStep;
      check("trim_inside_range", value[ZcalTrim +: 8] > 0 && value[ZcalTrim +: 8] < 127,
            $sformatf("trim %0d", value[ZcalTrim +: 8]));
      check("residual_offset", magnitude(residual) <= TrimStep,
            $sformatf("trim %0d leaves %.2f mV", value[ZcalTrim +: 8], residual * 1e3));
      check("pulldown_within_one_code", magnitude(real'(zpd) - ideal_pd) <= 1.0,
            $sformatf("zpd %0d for an ideal code of %.2f", zpd, ideal_pd));
      $display("  offset %.1f mV: trim %0d, residual %.2f mV, zpd %0d (ideal %.2f), zpu %0d",
               offsets[i] * 1e3, value[ZcalTrim +: 8], residual * 1e3, zpd, ideal_pd, zpu);
    end
  endtask

  // With comparator noise the trim search ends at the nearer code. A truncating search would
  // end at 53 in every run at both offsets.
  task automatic case_trim_rounding();
    int          taken, nearest;
    bit          reached;
    logic [31:0] value;
    real         offsets[2];
    int          expected[2];

    offsets[0]  = 10.2e-3;
    expected[0] = 54;
    offsets[1]  = 10.8e-3;
    expected[1] = 53;
    foreach (offsets[i]) begin
      start_case(i == 0 ? "trim_rounds_up" : "trim_rounds_down");
      u_comparator.offset = offsets[i];
      u_comparator.noise  = 0.4e-3;
      u_replica.rref = leg(0, 53.3);
      nearest = 0;
      u_comparator.noise_state = 1000;
      bring_up(taken, reached);
      check("active", reached, "no active state within 400 word clocks");
      for (int run = 0; run < 8; run++) begin
        u_comparator.noise_state = 1000 + run;
        if (run > 0) begin
          u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 1));
          wait_state(StateCalOffset, 160, taken, reached);
          wait_state(StateActive, 400, taken, reached);
          check("recalibrated", reached, "no active state after calibrate");
        end
        u_host.read(RegZcalCode, value);
        nearest += int'(value[ZcalTrim +: 8] == 8'(expected[i]));
      end
      check("nearest_code", nearest >= 6,
            $sformatf("offset %.1f mV with 0.4 mV rms noise: trim %0d in %0d of 8 runs",
                      offsets[i] * 1e3, expected[i], nearest));
      $display("  offset %.1f mV, 0.4 mV rms noise: trim %0d in %0d of 8 runs", offsets[i] * 1e3,
               expected[i], nearest);
    end
  endtask

  task automatic case_fractional_code();
    int  taken;
    bit  reached;
    real ideal[2];
    int  expected[2];

    ideal[0]    = 50.4;
    expected[0] = 50;
    ideal[1]    = 50.6;
    expected[1] = 51;
    foreach (ideal[i]) begin
      start_case($sformatf("fractional_code_%0d", i == 0 ? 504 : 506));
      u_replica.rref = leg(0, ideal[i]);
      bring_up(taken, reached);
      check("active", reached, "no active state within 400 word clocks");
      check("pulldown_rounds", zpd == 7'(expected[i]),
            $sformatf("zpd %0d for an ideal code of %.1f, expected %0d", zpd, ideal[i],
                      expected[i]));
      check("pullup_against_copy", zpu == 7'(search_code(1, u_replica.pd_cal[expected[i]])),
            $sformatf("zpu %0d, expected %0d against the copy at code %0d", zpu,
                      search_code(1, u_replica.pd_cal[expected[i]]), expected[i]));
    end
  endtask

  task automatic case_missing_phase();
    int          taken;
    bit          reached;
    logic [31:0] status;
    string       names[3] = '{"ck90", "ck180", "ck270"};

    for (int p = 0; p < 3; p++) begin
      start_case({"missing_", names[p]});
      stop[p] = 1'b1;
      u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
      wait_state(StateIdle, 60, taken, reached);
      read_status(status);
      check("clock_fault", reached && status[StatClockFault] && !status[StatCalDone],
            $sformatf("state %0d, status %h", state_of(status), status));
      check("cells_high_impedance", mode == '0, modes_text(mode));
      expect_codes("reset_codes_kept", CodeReset, CodeReset, TrimMid);

      // The phase returns: calibrate, which checks the clocks again, then wake
      stop[p] = 1'b0;
      u_host.write(RegControl, u_host.control(1, 1, PatternPrbs7, 1, 1));
      wait_state(StateCalOffset, 160, taken, reached);
      check("recheck_passes", reached, "no calibration after the clock check");
      wait_state(StateIdle, 200, taken, reached);
      u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
      wait_state(StateActive, 10, taken, reached);
      read_status(status);
      check("recovered", reached && !status[StatClockFault] && status[StatCalDone],
            $sformatf("state %0d, status %h", state_of(status), status));
    end
  endtask

  task automatic case_presets();
    int          taken;
    bit          reached;
    logic [31:0] status, value;

    logic [31:0] refused_presets[4] = '{32'h62, 32'h04, 32'h43, 32'h50};

    start_case("presets");
    bring_up(taken, reached);
    check("active", reached, "no active state within 400 word clocks");
    u_host.write(RegPresetSelect, 2);
    u_host.wait_words(2);
    check("preset2", modes_are(0, 2), modes_text(mode));

    // pre 2 with post 6, pre 4, pre 3 with post 4 and post 5 are refused; preset 2 stays in use
    foreach (refused_presets[i]) begin
      logic [31:0] refused;
      refused = refused_presets[i];
      u_host.write(RegPreset0 + 5'd2, refused);
      u_host.wait_words(1);
      read_status(status);
      u_host.read(RegPreset0 + 5'd2, value);
      check("refused", status[StatPresetRefused] && value == 32'h20 && modes_are(0, 2),
            $sformatf("preset %h: flag %0b, preset 2 reads %h, %s", refused,
                      status[StatPresetRefused], value, modes_text(mode)));
    end
    u_host.write(RegPreset0 + 5'd5, 32'h62);
    u_host.read(RegPreset0 + 5'd5, value);
    check("refused_inactive", value == 32'h11, $sformatf("preset 5 reads %h", value));

    // pre 2 with post 4 is taken at the next word boundary
    u_host.write(RegPreset0 + 5'd2, 32'h42);
    u_host.wait_words(2);
    read_status(status);
    check("taken", !status[StatPresetRefused] && modes_are(2, 4),
          $sformatf("flag %0b, %s", status[StatPresetRefused], modes_text(mode)));
    expect_clean_data("after_presets", 16, 100);
  endtask

  task automatic case_recalibration_fails();
    int          taken;
    bit          reached;
    int          pu, pd;
    logic [31:0] status, value;
    state_e      seen;

    start_case("recalibration_fails_then_wake");
    u_replica.rref = leg(0, 53.3);
    u_host.write(RegPresetSelect, 6);
    bring_up(taken, reached);
    check("active", reached, "no active state within 400 word clocks");
    pu = int'(zpu);
    pd = int'(zpd);

    u_replica.rref = 1.2 * u_replica.pd_cal[0];
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 1));
    wait_state(StateIdle, 4, taken, reached);
    u_host.wait_words(1);
    seen = u_digital.state;
    check("idle_first", reached && mode == '0 && seen == StateClockCheck,
          $sformatf("idle reached %0b, then state %0d, %s", reached, seen, modes_text(mode)));
    taken = 0;
    while (taken < 300 && !u_digital.cal_failed) begin
      u_host.wait_words(1);
      taken++;
    end
    u_host.wait_words(20);
    read_status(status);
    check("failed_to_idle", status[StatCalFailed] && status[StatCalDone] &&
          state_of(status) == StateIdle, $sformatf("status %h", status));
    check("cells_high_impedance", mode == '0, modes_text(mode));
    expect_codes("old_codes_kept", pu, pd, TrimMid);

    // Wake with the old codes
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
    wait_state(StateActive, 10, taken, reached);
    u_host.wait_words(1);
    check("wakes", reached && modes_are(1, 2), modes_text(mode));
    expect_codes("codes_after_wake", pu, pd, TrimMid);
    expect_clean_data("after_wake", 64, 200);
  endtask

  task automatic case_idle_wake();
    int          taken, pu, pd, halves;
    bit          reached, locked;
    logic [31:0] value;
    logic        sent[$];
    realtime     start;

    start_case("idle_and_wake");
    u_replica.rref = leg(0, 53.3);
    bring_up(taken, reached);
    check("active", reached, "no active state within 400 word clocks");
    pu = int'(zpu);
    pd = int'(zpd);

    // An override while active waits for idle
    u_host.write(RegZcalCode, {1'b1, 7'd0, 8'(TrimMid), 1'b0, 7'(pd + 3), 1'b0, 7'(pu + 2)});
    u_host.wait_words(4);
    check("override_waits", int'(zpu) == pu && int'(zpd) == pd && modes_are(0, 0),
          $sformatf("zpu %0d, zpd %0d, %s", zpu, zpd, modes_text(mode)));

    // Idle: cells off within two words, the PRBS runs on
    u_host.write(RegControl, u_host.control(1, 1, PatternPrbs7, 1, 0));
    u_host.wait_words(2);
    check("idle_cells_off", u_digital.state == StateIdle && mode == '0, modes_text(mode));
    halves = 0;
    sent.delete();
    for (int h = 0; h < 80; h++) begin
      @(negedge c1);
      for (int i = 0; i < 16; i++) sent.push_back(data[i]);
    end
    for (int n = 7; n < sent.size(); n++) halves += int'(sent[n] != (sent[n - 6] ^ sent[n - 7]));
    check("idle_prbs_runs", halves == 0, $sformatf("%0d bits break PRBS7 in idle", halves));
    check("override_applied", int'(zpu) == pu + 2 && int'(zpd) == pd + 3,
          $sformatf("zpu %0d, zpd %0d", zpu, zpd));

    // Wake right after a code change: the global check holds the cells off for 1 ns. The
    // count is cleared in idle, so a lock on the far end's idle level would show as errors.
    u_host.write(RegErrors, '0);
    u_host.write(RegZcalCode, {1'b1, 7'd0, 8'(TrimMid), 1'b0, 7'(pd), 1'b0, 7'(pu)});
    start = $realtime;
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
    wait_state(StateActive, 10, taken, reached);
    u_host.wait_words(1);
    check("wakes", reached && modes_are(0, 0) && int'(zpu) == pu && int'(zpd) == pd,
          $sformatf("zpu %0d, zpd %0d, %s", zpu, zpd, modes_text(mode)));
    wait_locked(64, taken, locked);
    $display("  wake: checker locked %.1f ns after the wake write (model)",
             ($realtime - start) * 1e-3);
    check("wake_time", locked && $realtime - start <= 100.0e3,
          $sformatf("locked %0b after %.1f ns", locked, ($realtime - start) * 1e-3));
    u_host.wait_words(200);
    u_host.read(RegErrors, value);
    check("no_errors_from_wake", value == 0 && u_digital.checker_locked,
          $sformatf("%0d errors from the wake write on, locked %0b", value,
                    u_digital.checker_locked));
  endtask

  task automatic case_checker();
    int          taken;
    bit          reached, locked;
    logic [31:0] errors, status;
    pattern_e    patterns[3] = '{PatternPrbs7, PatternPrbs15, PatternPrbs31};

    start_case("checker_errors");
    bring_up(taken, reached);
    check("active", reached, "no active state within 400 word clocks");
    foreach (patterns[i]) begin
      u_host.write(RegControl, u_host.control(1, 0, patterns[i], 1, 0));
      wait_locked(32, taken, locked);
      check($sformatf("lock_pattern%0d", patterns[i]), locked, "checker did not lock");
      u_host.write(RegErrors, '0);
      u_host.wait_words(4);

      // five single errors, one word with three, then a burst that drops the lock
      for (int e = 0; e < 6; e++) begin
        @(negedge cw);
        inject = e < 5 ? 32'(1) << (7 * e) : 32'h8001_0100;
        @(negedge cw);
        inject = '0;
        u_host.wait_words(3);
      end
      u_host.read(RegErrors, errors);
      check($sformatf("count_pattern%0d", patterns[i]), errors == 8 && u_digital.checker_locked,
            $sformatf("%0d errors counted for 8 injected, locked %0b", errors,
                      u_digital.checker_locked));
      @(negedge cw);
      inject = 32'hffff_0000;
      @(negedge cw);
      inject = '0;
      u_host.wait_words(1);
      check($sformatf("burst_unlocks_pattern%0d", patterns[i]), !u_digital.checker_locked,
            "still locked after 16 errors in one word");
      wait_locked(8, taken, locked);
      u_host.read(RegErrors, errors);
      check($sformatf("relock_pattern%0d", patterns[i]), locked && errors == 24,
            $sformatf("locked %0b, %0d errors, expected 24", locked, errors));
    end

    // The host word goes out as it is, and the checker does not lock on it
    u_host.write(RegControl, u_host.control(1, 0, PatternWord, 1, 0));
    u_host.wait_words(4);
    @(posedge c1);
    @(negedge c1);
    check("word_pattern", data == host_word[15:0] || data == host_word[31:16],
          $sformatf("half word %h for host word %h", data, host_word));
    @(negedge c1);
    read_status(status);
    check("word_pattern_unlocked", !status[StatCheckerLocked], "checker locked on a host word");
  endtask

  // Phase calibration

  // What a phase search should store for duty_i (select 0) or duty_q (select 1): the largest code
  // whose decision reads 0, with the detector offset and what the comparator trim leaves of its
  // offset. Each line's high time changes by the shift of its falling edge less that of its rising
  // edge, and a skew code moves both edges alike.
  function automatic real comparator_residual(int trim);
    return u_pd_comparator.offset + (real'(trim) - real'(TrimMid)) * u_pd_comparator.trim_step;
  endfunction

  function automatic int duty_code(int select, int trim);
    real error, measure;
    int  found = 0;
    error = select == 0 ? u_phases.d_i : u_phases.d_q;
    for (int c = 0; c < 128; c++) begin
      measure = 2.0 * error + u_phases.fall_f[c] - u_phases.fall_r[c] - u_phases.rise_f[c] +
                u_phases.rise_r[c];
      if (u_detector.gain[select] * 8.0 * measure + u_detector.offset + comparator_residual(trim)
          <= 0.0) begin
        found = c;
      end
    end
    return found;
  endfunction

  function automatic real worst_slot_error();
    real worst = 0.0;
    foreach (slot_width[k]) worst = magnitude(slot_width[k] - 40.0e-12) > worst ?
                                    magnitude(slot_width[k] - 40.0e-12) : worst;
    return worst;
  endfunction

  task automatic read_phase(output int trim, output int duty_i, output int duty_q,
                            output int skew_q);
    logic [31:0] value;
    u_host.read(RegPhaseCode, value);
    trim   = int'(value[PhaseTrim +: 7]);
    duty_i = int'(value[PhaseDutyI +: 7]);
    duty_q = int'(value[PhaseDutyQ +: 7]);
    skew_q = int'(value[PhaseSkewQ +: 7]);
  endtask

  // Word clocks that the next phase calibration spends, from its start to the impedance searches
  task automatic time_phase_calibration(int limit, output int words, output bit ended);
    int waited;
    bit reached;
    wait_state(StatePhaseCal, 60, waited, reached);
    ended = 1'b0;
    for (words = 0; reached && words < limit; words++) begin
      @(negedge cw);
      if (u_digital.state != StatePhaseCal) begin
        ended = 1'b1;
        words++;
        break;
      end
    end
  endtask

  // The phase searches close on the model with E1, and the lane carries data on their codes
  task automatic case_phase_e1();
    int          words, taken, trim, duty_i, duty_q, skew_q;
    bit          ended, reached;
    logic [31:0] status;

    start_case("phase_e1");
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
    time_phase_calibration(200, words, ended);
    check("phase_calibration_ends", ended && words <= 4 * int'(TimeoutsReset[TimeoutPhase +: 8]),
          $sformatf("%0d word clocks, ended %0b", words, ended));
    wait_state(StateActive, 300, taken, reached);
    check("active", reached, "no active state after the phase calibration");
    read_status(status);
    read_phase(trim, duty_i, duty_q, skew_q);
    check("no_phase_failure", !status[StatPhaseFailed] && !status[StatTimeout],
          $sformatf("status %h", status));
    check("trim_residual", magnitude(comparator_residual(trim)) <= u_pd_comparator.trim_step,
          $sformatf("trim %0d leaves %.2f mV", trim, comparator_residual(trim) * 1e3));
    check("duty_i_code", duty_i == duty_code(0, trim),
          $sformatf("duty_i %0d, expected %0d", duty_i, duty_code(0, trim)));
    check("duty_q_code", duty_q == duty_code(1, trim),
          $sformatf("duty_q %0d, expected %0d", duty_q, duty_code(1, trim)));
    check("slots", worst_slot_error() <= 0.5e-12,
          $sformatf("worst slot %.3f ps from 40 ps", worst_slot_error() * 1e12));
    $display("  E1: trim %0d, duty_i %0d, duty_q %0d, skew_q %0d in %0d word clocks; slots %.3f %.3f %.3f %.3f ps (model)",
             trim, duty_i, duty_q, skew_q, words, slot_width[0] * 1e12, slot_width[1] * 1e12,
             slot_width[2] * 1e12, slot_width[3] * 1e12);
    expect_clean_data("prbs7", 64, 300);
  endtask

  // An I duty error of 10 ps lies beyond the trims' range: the search ends at code 0, the flag is
  // set, the lane runs on mid codes and still carries data, and the next calibration clears the flag
  task automatic case_phase_beyond_range();
    int          taken, trim, duty_i, duty_q, skew_q;
    bit          reached;
    logic [31:0] status;

    start_case("phase_beyond_range");
    u_phases.set_errors(10.0e-12, 0.0, 0.0);
    bring_up(taken, reached);
    check("active", reached, "no active state within 400 word clocks");
    read_status(status);
    read_phase(trim, duty_i, duty_q, skew_q);
    check("phase_failed", status[StatPhaseFailed] && !status[StatCalFailed] && status[StatCalDone],
          $sformatf("status %h", status));
    check("mid_codes", duty_i == CodeReset && duty_q == CodeReset && skew_q == CodeReset,
          $sformatf("duty_i %0d, duty_q %0d, skew_q %0d", duty_i, duty_q, skew_q));
    check("preset0_all_main", modes_are(0, 0), modes_text(mode));
    expect_clean_data("prbs7_uncorrected", 64, 300);
    u_host.wait_words(50);
    read_status(status);
    check("flag_stays", status[StatPhaseFailed], $sformatf("status %h", status));

    // Back inside the range: calibrate from active clears the flag
    u_phases.set_e1();
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 1));
    wait_state(StateIdle, 4, taken, reached);
    wait_state(StateActive, 400, taken, reached);
    read_status(status);
    check("flag_cleared", reached && !status[StatPhaseFailed], $sformatf("status %h", status));
  endtask

  // A phase time-out of 16 word clocks fails the phase calibration with the time-out flag; the
  // impedance searches still run, and the lane goes active on mid codes
  task automatic case_phase_timeout();
    int          words, taken, trim, duty_i, duty_q, skew_q;
    bit          ended, reached;
    logic [31:0] status;

    start_case("phase_timeout");
    u_host.write(RegTimeouts, (TimeoutsReset & 32'h00ff_ffff) | 32'h0400_0000);
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
    time_phase_calibration(200, words, ended);
    u_host.wait_words(1);
    read_status(status);
    check("timeout_flags", ended && words == 17 && status[StatPhaseFailed] && status[StatTimeout],
          $sformatf("ended %0b after %0d word clocks (time-out 16), status %h", ended, words, status));
    check("detector_quiet", !pd_window_o && !pd_cmp_clk_o && pd_select_o == 2'd3,
          $sformatf("window %0b, clock %0b, select %0d", pd_window_o, pd_cmp_clk_o, pd_select_o));
    wait_state(StateActive, 300, taken, reached);
    read_status(status);
    read_phase(trim, duty_i, duty_q, skew_q);
    check("impedance_after_timeout", reached && status[StatCalDone] && !status[StatCalFailed] &&
          status[StatPhaseFailed], $sformatf("active %0b, status %h", reached, status));
    check("mid_codes", duty_i == CodeReset && duty_q == CodeReset && skew_q == CodeReset,
          $sformatf("duty_i %0d, duty_q %0d, skew_q %0d", duty_i, duty_q, skew_q));
  endtask

  // An override of the phase codes waits for idle, as the impedance codes do
  task automatic case_phase_override();
    int          taken, trim, duty_i, duty_q, skew_q, now_trim, now_i, now_q, now_skew;
    bit          reached;
    logic [31:0] value, status;

    start_case("phase_override");
    bring_up(taken, reached);
    check("active", reached, "no active state within 400 word clocks");
    read_phase(trim, duty_i, duty_q, skew_q);
    value = '0;
    value[PhaseDutyI +: 7] = 7'(duty_i + 5);
    value[PhaseDutyQ +: 7] = 7'(duty_q - 3);
    value[PhaseSkewQ +: 7] = 7'(skew_q + 2);
    value[PhaseTrim +: 7]  = 7'(trim);
    value[PhaseOverride]   = 1'b1;
    u_host.write(RegPhaseCode, value);
    u_host.wait_words(4);
    read_phase(now_trim, now_i, now_q, now_skew);
    check("override_waits", now_i == duty_i && now_q == duty_q && now_skew == skew_q &&
          modes_are(0, 0), $sformatf("duty_i %0d, duty_q %0d, skew_q %0d, %s", now_i, now_q,
                                     now_skew, modes_text(mode)));

    u_host.write(RegControl, u_host.control(1, 1, PatternPrbs7, 1, 0));
    u_host.wait_words(3);
    read_phase(now_trim, now_i, now_q, now_skew);
    check("override_in_idle", now_i == duty_i + 5 && now_q == duty_q - 3 && now_skew == skew_q + 2 &&
          now_trim == trim, $sformatf("duty_i %0d, duty_q %0d, skew_q %0d, trim %0d", now_i, now_q,
                                      now_skew, now_trim));
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 0));
    wait_state(StateActive, 10, taken, reached);
    read_status(status);
    check("wakes", reached && !status[StatPhaseFailed], $sformatf("status %h", status));
    expect_clean_data("after_override", 64, 100);
  endtask

  // A detector comparator offset of plus and minus 4 sigma stays inside the trim's range
  task automatic case_pd_offset_4sigma();
    int  taken, trim, duty_i, duty_q, skew_q;
    bit  reached;
    real offsets[2];

    offsets[0] = Offset4Sigma;
    offsets[1] = -Offset4Sigma;
    foreach (offsets[i]) begin
      start_case(i == 0 ? "pd_offset_plus_4sigma" : "pd_offset_minus_4sigma");
      u_pd_comparator.offset = offsets[i];
      bring_up(taken, reached);
      check("active", reached, "no active state within 400 word clocks");
      read_phase(trim, duty_i, duty_q, skew_q);
      check("trim_inside_range", trim > 1 && trim < 126 && !u_digital.phase_failed,
            $sformatf("trim %0d, phase failed %0b", trim, u_digital.phase_failed));
      check("trim_residual", magnitude(comparator_residual(trim)) <= u_pd_comparator.trim_step,
            $sformatf("trim %0d leaves %.2f mV", trim, comparator_residual(trim) * 1e3));
      check("duty_codes", duty_i == duty_code(0, trim) && duty_q == duty_code(1, trim),
            $sformatf("duty_i %0d, duty_q %0d; expected %0d, %0d", duty_i, duty_q,
                      duty_code(0, trim), duty_code(1, trim)));
      check("slots", worst_slot_error() <= 0.5e-12,
            $sformatf("worst slot %.3f ps from 40 ps", worst_slot_error() * 1e12));
      $display("  detector comparator offset %.1f mV: trim %0d, residual %.2f mV", offsets[i] * 1e3,
               trim, comparator_residual(trim) * 1e3);
    end
  endtask

  // Calibrate from active repeats the phase calibration on the new errors
  task automatic case_phase_recalibration();
    int          taken, trim, duty_i, duty_q, skew_q, first_q, first_skew;
    bit          reached;
    logic [31:0] status;

    start_case("phase_recalibration");
    bring_up(taken, reached);
    check("active", reached, "no active state within 400 word clocks");
    read_phase(trim, duty_i, first_q, first_skew);

    u_phases.set_errors(4.0e-12, 2.0e-12, -3.0e-12);
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1, 1));
    wait_state(StatePhaseCal, 60, taken, reached);
    check("phase_calibration_repeats", reached, "no phase calibration after calibrate");
    wait_state(StateActive, 400, taken, reached);
    read_status(status);
    read_phase(trim, duty_i, duty_q, skew_q);
    check("active_again", reached && !status[StatPhaseFailed], $sformatf("status %h", status));
    check("new_codes", duty_q == duty_code(1, trim) && duty_q < first_q - 40 && skew_q > first_skew + 40,
          $sformatf("duty_q %0d (was %0d, expected %0d), skew_q %0d (was %0d)", duty_q, first_q,
                    duty_code(1, trim), skew_q, first_skew));
    check("slots", worst_slot_error() <= 0.5e-12,
          $sformatf("worst slot %.3f ps from 40 ps", worst_slot_error() * 1e12));
    expect_clean_data("after_recalibration", 64, 200);
  endtask

  // Run

  initial begin
    #2;
    default_rref = u_replica.rref;
    default_pd_offset = u_pd_comparator.offset;
    case_bring_up();
    case_rref_out_of_range();
    case_offset_4sigma();
    case_trim_rounding();
    case_fractional_code();
    case_missing_phase();
    case_presets();
    case_recalibration_fails();
    case_idle_wake();
    case_checker();
    case_phase_e1();
    case_phase_beyond_range();
    case_phase_timeout();
    case_phase_override();
    case_pd_offset_4sigma();
    case_phase_recalibration();
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
