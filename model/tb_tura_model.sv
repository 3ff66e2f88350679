// Model testbench: tura_digital with the calibration models, the phase monitors and the lane model.

module tb_tura_model;

  import tura_pkg::*;
  import tura_model_pkg::*;

  timeunit 1ps;
  timeprecision 1fs;

  localparam int unsigned TrimBits = 7;

  // Logic and calibration models, and the lane model; in lane mode the testbench sets the cells
  // and codes itself

  logic        rst = 1;
  logic [31:0] host_word = '0;
  logic [15:0] data;
  logic [31:0] rx_word;
  logic        rx_valid;
  logic [31:0] mode;
  logic [6:0]  zpu;
  logic [6:0]  zpd;
  logic [2:0]  stop = '0;
  bit          given = 0;
  logic [31:0] given_mode = '0;
  logic [6:0]  given_zpu = '0;
  logic [6:0]  given_zpd = '0;
  logic        eye_start;
  int          eye_bits;
  logic        eye_done;
  real         eye_height;
  real         eye_width;
  real         eye_centre;
  int          eye_folded;
  int          eye_errors;

`include "tura_model_logic.svh"

  tura_model_lane u_lane (
    .clk_half_i   (c1),
    .clk_word_i   (cw),
    .data_i       (data),
    .mode_i       (given ? given_mode : mode),
    .zpu_i        (given ? given_zpu : zpu),
    .zpd_i        (given ? given_zpd : zpd),
    .slot_shift_i (slot_shift),
    .rx_word_o    (rx_word),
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

  // Run lengths, all in bits or word clocks

  int train_bits = 508;
  int prbs31_bits = 32768;
  int lane_bits = 508;
  int settle_words = 4;
  int idle_words = 16;
  int bringup_limit = 4000;
  int wake_limit = 400;
  int sweep_points = 21;
  int failures = 0;

  function automatic void print(string name, real value, int decimals = 3);
    case (decimals)
      0:       $display("%s = %0d", name, longint'(value));
      1:       $display("%s = %.1f", name, value);
      2:       $display("%s = %.2f", name, value);
      4:       $display("%s = %.4f", name, value);
      default: $display("%s = %.3f", name, value);
    endcase
  endfunction

  function automatic void expect_that(string name, bit condition, string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end
  endfunction

  task automatic reset_logic();
    rst = 1;
    u_host.wait_words(4);
    @(negedge cw);
    rst = 0;
  endtask

  function automatic real zout(bit pull_up, logic [6:0] code);
    return (pull_up ? pullup_leg(int'(code)).r_link : pulldown_leg(int'(code)).r_link) / NumCells;
  endfunction

  task automatic print_phase_codes(string prefix = "");
    logic [31:0] value, status;
    u_host.read(RegPhaseCode, value);
    u_host.read(RegStatus, status);
    print({prefix, "duty_i_code"}, value[PhaseDutyI +: 7], 0);
    print({prefix, "duty_q_code"}, value[PhaseDutyQ +: 7], 0);
    print({prefix, "skew_q_code"}, value[PhaseSkewQ +: 7], 0);
    print({prefix, "pd_trim_code"}, value[PhaseTrim +: 7], 0);
    print({prefix, "phase_cal_failed"}, status[StatPhaseFailed], 0);
  endtask

  task automatic print_codes(string prefix = "");
    logic [31:0] value;
    u_host.read(RegZcalCode, value);
    print({prefix, "zpu_code"}, value[ZcalPu +: 7], 0);
    print({prefix, "zpd_code"}, value[ZcalPd +: 7], 0);
    print({prefix, "trim_code"}, value[ZcalTrim +: TrimBits], 0);
    print({prefix, "zout_pu_ohm"}, zout(1, value[ZcalPu +: 7]));
    print({prefix, "zout_pd_ohm"}, zout(0, value[ZcalPd +: 7]));
  endtask

  function automatic void print_eye(eye_t eye);
    print("eye_height_mv", eye.height * 1e3);
    print("eye_width_ui", eye.width, 4);
    print("eye_bits", eye.bits, 0);
    print("eye_errors", eye.errors, 0);
  endfunction

  // Bring-up time and codes, or a failure when no error-free word came
  task automatic report_bring_up(realtime released, realtime at, output bit up);
    up = at >= 0;
    expect_that("bringup", up, $sformatf("no error-free word within %0d word clocks", bringup_limit));
    if (!up) return;
    print("bringup_ns", (at - released) / 1000.0);
    print_codes();
    print_phase_codes();
  endtask

  task automatic train_presets(output eye_t best);
    eye_t all[$];
    u_host.train(train_bits, settle_words, best, all);
    foreach (all[i]) begin
      string name = $sformatf("pre%0d_post%0d", all[i].pre, all[i].post);
      print({"eye_height_mv_", name}, all[i].height * 1e3);
      print({"eye_width_ui_", name}, all[i].width, 4);
    end
    print("preset_pre", best.pre, 0);
    print("preset_post", best.post, 0);
  endtask

  // Calibration from reset, polled over the host port until it fails or the lane is active
  task automatic calibrate_cold(output logic [31:0] status, output int waited);
    waited = 0;
    reset_logic();
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1));
    do begin
      u_host.read(RegStatus, status);
      waited++;
    end while (!status[StatCalFailed] && state_e'(status[StatState +: 4]) != StateActive
               && waited < bringup_limit);
  endtask

  // Cold bring-up, training, PRBS31 and wake

  task automatic run_link(bit full);
    realtime at;
    realtime released;
    realtime wake_time;
    logic [31:0] status;
    bit up;
    eye_t best;
    eye_t eye31;
    longint words31;
    longint errors31;
    logic [31:0] checker31;
    logic [31:0] before_wake;
    logic [31:0] after_wake;

    reset_logic();
    released = $realtime;
    u_host.bring_up(released, bringup_limit, at);
    u_host.read(RegStatus, status);
    print("cal_failed", status[StatCalFailed], 0);
    report_bring_up(released, at, up);
    if (!up) return;

    train_presets(best);
    print_eye(best);

    if (full) begin
      u_host.run_prbs31(prbs31_bits, settle_words, eye31, words31, errors31, checker31);
      print("prbs31_bits", eye31.bits, 0);
      print("prbs31_errors", eye31.errors, 0);
      print("prbs31_checked_words", words31, 0);
      print("prbs31_word_errors", errors31, 0);
      print("prbs31_checker_errors", checker31[15:0], 0);
      print("prbs31_eye_height_mv", eye31.height * 1e3);
      print("prbs31_eye_width_ui", eye31.width, 4);
      print("noise_mv_rms", 0, 1);
      print("jitter_ps_rms", 0, 1);
      expect_that("prbs31_errors", eye31.errors == 0 && checker31 == 0,
                  $sformatf("%0d errors at the far end, %0d at the checker", eye31.errors, checker31));
    end

    u_host.read(RegZcalCode, before_wake);
    u_host.wake(idle_words, wake_limit, wake_time);
    u_host.read(RegZcalCode, after_wake);
    expect_that("wake", wake_time >= 0, $sformatf("no error-free word within %0d word clocks", wake_limit));
    expect_that("wake_codes_kept", before_wake == after_wake,
                $sformatf("zcal_code %h before idle, %h after wake", before_wake, after_wake));
    print("wake_ns", wake_time / 1000.0);
  endtask

  // A pull-down leg that no code can bring to Rref: calibration must fail within its time-out,
  // keep the reset codes and leave every cell high impedance.
  task automatic run_failing_calibration();
    logic [31:0] status;
    logic [31:0] codes;
    int waited;
    real kept = u_replica.rref;
    u_replica.rref = 1.2 * u_replica.pd_cal[0];
    calibrate_cold(status, waited);
    u_host.wait_words(4);
    u_host.read(RegStatus, status);
    u_host.read(RegZcalCode, codes);
    print("fail_rref_ohm", u_replica.rref, 1);
    print("fail_cal_failed", status[StatCalFailed], 0);
    print("fail_words", waited, 0);
    expect_that("failing_calibration_flag", status[StatCalFailed], "calibration failed is not set");
    expect_that("failing_calibration_codes", codes[ZcalPu +: 7] == CodeReset && codes[ZcalPd +: 7] == CodeReset,
                $sformatf("codes %0d and %0d, not the reset codes", codes[ZcalPu +: 7], codes[ZcalPd +: 7]));
    expect_that("failing_calibration_cells", mode == '0, "cells drive after a failed calibration");
    u_replica.rref = kept;
  endtask

  // Calibration trace, preset search and margin scan: the SAR states and codes at every word
  // clock of bring-up, then the inner eye height at each sampling phase on the trained preset
  bit tracing = 0;

  always @(posedge cw) begin
    if (tracing) begin
      $display("trace = %.2f %0d %0d %0d %0d %0d", $realtime / 1000.0, u_digital.state, cmp_trim_o,
               rep_pd_code_o, rep_pu_code_o, cmp_i);
      if (u_digital.state == StatePhaseCal) begin
        $display("phase_trace = %.2f %0d %0d %0d %0d %0d %0d %0d %0d", $realtime / 1000.0, pd_select_o,
                 pd_window_o, pd_cmp_clk_o, pd_trim_o, duty_i_o, duty_q_o, skew_q_o, pd_cmp_i);
      end
    end
  end

  task automatic run_scan();
    realtime at;
    realtime released;
    bit up;
    eye_t best;
    eye_t eye;

    reset_logic();
    released = $realtime;
    tracing = 1;
    u_host.bring_up(released, bringup_limit, at);
    tracing = 0;
    report_bring_up(released, at, up);
    if (!up) return;

    train_presets(best);
    u_host.measure_eye(lane_bits, eye);
    print_eye(eye);
    for (int c = 0; c <= 2 * PointsPerUi; c++) begin
      $display("scan = %.4f %.3f", real'(c - PointsPerUi) / PointsPerUi,
               u_lane.u_receiver.scan_height[c] * 1e3);
    end
    print("noise_mv_rms", 0, 1);
    print("jitter_ps_rms", 0, 1);
  endtask

  // PRBS7 from the logic on given codes and preset; the phase codes go in through the phase_code
  // override, mid code unless given
  task automatic run_lane();
    int pre = 0;
    int post = 0;
    int code;
    int duty_i = CodeReset;
    int duty_q = CodeReset;
    int skew_q = CodeReset;
    logic [31:0] phase_code = '0;
    eye_t eye;
    if (!$value$plusargs("zpu=%d", code)) $fatal(1, "tb_tura_model: lane mode needs +zpu=CODE");
    given_zpu = 7'(code);
    if (!$value$plusargs("zpd=%d", code)) $fatal(1, "tb_tura_model: lane mode needs +zpd=CODE");
    given_zpd = 7'(code);
    void'($value$plusargs("pre=%d", pre));
    void'($value$plusargs("post=%d", post));
    for (int n = 0; n < NumCells; n++) begin
      given_mode[2*n +: 2] = n < pre ? ModePre : n < pre + post ? ModePost : ModeMain;
    end
    void'($value$plusargs("duty_i=%d", duty_i));
    void'($value$plusargs("duty_q=%d", duty_q));
    void'($value$plusargs("skew_q=%d", skew_q));
    if (duty_i < 0 || duty_i > 127 || duty_q < 0 || duty_q > 127 || skew_q < 0 || skew_q > 127) begin
      $fatal(1, "tb_tura_model: phase codes %0d, %0d, %0d are not 0 to 127", duty_i, duty_q, skew_q);
    end
    phase_code[PhaseDutyI +: 7] = 7'(duty_i);
    phase_code[PhaseDutyQ +: 7] = 7'(duty_q);
    phase_code[PhaseSkewQ +: 7] = 7'(skew_q);
    phase_code[PhaseTrim +: 7]  = CodeReset;
    phase_code[PhaseOverride]   = 1'b1;
    given = 1;
    reset_logic();
    u_host.write(RegPhaseCode, phase_code);
    u_host.wait_words(settle_words);
    u_host.measure_eye(lane_bits, eye);
    print("zpu_code", given_zpu, 0);
    print("zpd_code", given_zpd, 0);
    print("duty_i_code", duty_i_o, 0);
    print("duty_q_code", duty_q_o, 0);
    print("skew_q_code", skew_q_o, 0);
    print("preset_pre", pre, 0);
    print("preset_post", post, 0);
    print("eye_height_mv", eye.height * 1e3);
    print("eye_width_ui", eye.width, 4);
    print("eye_centre_ui", eye_centre, 4);
    print("eye_bits", eye.bits, 0);
    print("eye_errors", eye.errors, 0);
  endtask

  // Phase cases: the logic's phase calibration from reset on each error set, and the slot widths
  // that the stored codes give. The mismatch case draws, from PhaseSeed, every edge of the four
  // phase buffers (EdgeSigma), the detector's offset after chopping (DetectorSigma) and its
  // comparator's offset (ComparatorSigma), and gives the comparator kT/C noise (NoiseRms).
  //   EdgeSigma: a hand estimate for the six inverter stages of a phase buffer at 30 mV/sqrt(fins)
  //     and about 0.25% of a stage delay per mV of threshold, about 0.3 ps, taken up to 0.5 ps.
  //   DetectorSigma: the residue budgeted for the detector after chopping.
  //   ComparatorSigma: rms raw offset of comparator_strongarm over its eight mismatch seeds at tt
  //     (9.3 mV), the same design as the detector's comparator.
  //   NoiseRms: kT/C on 20 fF at 125 C.
  localparam real EdgeSigma       = 0.5e-12;
  localparam real DetectorSigma   = 0.5e-3;
  localparam real ComparatorSigma = 9.3e-3;
  localparam real NoiseRms        = 0.5e-3;
  localparam int  PhaseSeed       = 7;

  typedef struct {
    string name;
    real   d_i;
    real   d_q;
    real   q;
    real   rise_fall;
    int    late_line;
    real   late;
    bit    mismatch;
  } phase_case_t;

  task automatic run_phase_case(phase_case_t which, inout real worst);
    int          waited;
    int          state_draw;
    logic [31:0] codes, status;
    real         detector_offset, comparator_offset, comparator_noise, residual [4];
    string       text;

    reset_logic();
    detector_offset   = u_detector.offset;
    comparator_offset = u_pd_comparator.offset;
    comparator_noise  = u_pd_comparator.noise;
    u_phases.set_errors(which.d_i, which.d_q, which.q);
    u_phases.rise_fall = which.rise_fall;
    u_phases.late_line = which.late_line;
    u_phases.late      = which.late;
    if (which.mismatch) begin
      state_draw = PhaseSeed;
      for (int l = 0; l < 4; l++) begin
        u_phases.mismatch_rise[l] = EdgeSigma * tura_model_params_pkg::gaussian(state_draw);
        u_phases.mismatch_fall[l] = EdgeSigma * tura_model_params_pkg::gaussian(state_draw);
      end
      u_detector.offset += DetectorSigma * tura_model_params_pkg::gaussian(state_draw);
      u_pd_comparator.offset += ComparatorSigma * tura_model_params_pkg::gaussian(state_draw);
      u_pd_comparator.noise = NoiseRms;
      u_pd_comparator.noise_state = PhaseSeed;
    end
    u_host.write(RegControl, u_host.control(1, 0, PatternPrbs7, 1));
    waited = 0;
    while (u_digital.state != StatePhaseCal && waited < bringup_limit) begin
      u_host.wait_words(1);
      waited++;
    end
    while (u_digital.state == StatePhaseCal && waited < bringup_limit) begin
      u_host.wait_words(1);
      waited++;
    end
    expect_that({"phase_case_", which.name}, waited < bringup_limit,
                "the phase calibration did not end");
    u_host.wait_words(2);
    u_host.read(RegPhaseCode, codes);
    u_host.read(RegStatus, status);

    text = "";
    foreach (residual[k]) begin
      residual[k] = (slot_width[k] - param("ui")) * 1e12;
      if (residual[k] > worst) worst = residual[k];
      if (-residual[k] > worst) worst = -residual[k];
      text = {text, $sformatf(" %.3f", residual[k])};
    end
    $display("phase case %s: duty_i %0d, duty_q %0d, skew_q %0d, trim %0d, failed %0d, slot residuals%s ps",
             which.name, codes[PhaseDutyI +: 7], codes[PhaseDutyQ +: 7], codes[PhaseSkewQ +: 7],
             codes[PhaseTrim +: 7], status[StatPhaseFailed], text);

    u_detector.offset = detector_offset;
    u_pd_comparator.offset = comparator_offset;
    u_pd_comparator.noise = comparator_noise;
    u_phases.set_errors(0.0, 0.0, 0.0);
  endtask

  task automatic run_phase_cases();
    real worst = 0.0;
    phase_case_t cases[$];
    cases.push_back('{"d_i_plus_6", 6e-12, 0.0, 0.0, 0.0, -1, 0.0, 0});
    cases.push_back('{"d_i_minus_6", -6e-12, 0.0, 0.0, 0.0, -1, 0.0, 0});
    cases.push_back('{"d_q_plus_6", 0.0, 6e-12, 0.0, 0.0, -1, 0.0, 0});
    cases.push_back('{"d_q_minus_6", 0.0, -6e-12, 0.0, 0.0, -1, 0.0, 0});
    cases.push_back('{"q_plus_6", 0.0, 0.0, 6e-12, 0.0, -1, 0.0, 0});
    cases.push_back('{"q_minus_6", 0.0, 0.0, -6e-12, 0.0, -1, 0.0, 0});
    cases.push_back('{"e1", 4e-12, -4e-12, 4e-12, 0.0, -1, 0.0, 0});
    cases.push_back('{"rise_fall_2", 0.0, 0.0, 0.0, 2e-12, -1, 0.0, 0});
    cases.push_back('{"k180_late_3", 0.0, 0.0, 0.0, 0.0, 2, 3e-12, 0});
    cases.push_back('{"mismatch_seed", 4e-12, -4e-12, 4e-12, 0.0, -1, 0.0, 1});
    foreach (cases[i]) run_phase_case(cases[i], worst);
    print("phase_slot_error_ps", worst);
    print("phase_cases", cases.size(), 0);
  endtask

  // Rref from one pull-down code step below its nearest code to one above, a cold calibration
  // at each point
  task automatic run_sweep();
    real kept = u_replica.rref;
    int code = 1;
    real low;
    real high;
    for (int c = 1; c < 127; c++) begin
      if ((u_replica.pd_cal[c] - kept) ** 2 < (u_replica.pd_cal[code] - kept) ** 2) code = c;
    end
    high = u_replica.pd_cal[code - 1];
    low = u_replica.pd_cal[code + 1];
    for (int point = 0; point < sweep_points; point++) begin
      logic [31:0] status;
      int waited;
      u_replica.rref = low + (high - low) * point / (sweep_points - 1);
      calibrate_cold(status, waited);
      expect_that("sweep_calibration_ends", waited < bringup_limit,
                  $sformatf("Rref %.2f ohm: calibration neither ended nor failed", u_replica.rref));
      print("rref_ohm", u_replica.rref, 2);
      print("cal_failed", status[StatCalFailed], 0);
      print_codes();
    end
    u_replica.rref = kept;
  endtask

  initial begin
    string run_mode;
    if (!$value$plusargs("mode=%s", run_mode)) run_mode = "bist";
    void'($value$plusargs("train_bits=%d", train_bits));
    void'($value$plusargs("prbs31_bits=%d", prbs31_bits));
    void'($value$plusargs("lane_bits=%d", lane_bits));
    void'($value$plusargs("sweep_points=%d", sweep_points));
    load();
    $display("Real-number lane model, parameters from %s", contents().folder);

    case (run_mode)
      "bist": begin
        run_link(1);
        run_failing_calibration();
      end
      "wake":        run_link(0);
      "lane":        run_lane();
      "rref_sweep":  run_sweep();
      "scan":        run_scan();
      "phase_cases": run_phase_cases();
      default: $fatal(1, "tb_tura_model: unknown mode %s (bist, wake, lane, rref_sweep, scan, phase_cases)",
                      run_mode);
    endcase

    print("failures", failures, 0);
    if (failures != 0) $fatal(1, "tb_tura_model: %0d checks failed", failures);
    $finish;
  end

endmodule
