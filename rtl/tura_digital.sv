// Logic of one TURA lane: word source, 32:16 stage, checker, registers and calibration.
//
// Everything runs on the word clock except the 32:16 stage, which runs on c1. The data path
// needs no register write: after reset it sends PRBS7 from its first word on. The sequencer
// brings the lane up when enabled, drives the phase trims and detector through the phase searches
// and the replica legs and comparator through the impedance searches, and sets the cell modes
// from the active preset.

module tura_digital import tura_pkg::*; #(
  parameter int unsigned TrimBits = 7
) (
  input  logic                clk_word_i,
  input  logic                clk_half_i,
  input  logic                rst_i,
  input  logic                reg_write_i,
  input  logic [4:0]          reg_address_i,
  input  logic [31:0]         reg_write_data_i,
  output logic [31:0]         reg_read_data_o,
  input  logic [31:0]         word_i,
  output logic [15:0]         data_o,
  input  logic [31:0]         rx_word_i,
  input  logic                rx_valid_i,
  output logic [31:0]         mode_o,
  output logic [6:0]          zpu_o,
  output logic [6:0]          zpd_o,
  output logic                cal_short_o,
  output logic                cal_pullup_o,
  output logic [TrimBits-1:0] cmp_trim_o,
  output logic                cmp_clk_o,
  input  logic                cmp_i,
  output logic [6:0]          rep_pd_code_o,
  output logic                rep_pd_half_o,
  output logic [6:0]          rep_pdc_code_o,
  output logic [6:0]          rep_pu_code_o,
  output logic                rep_pu_half_o,
  input  logic [2:0]          monitor_i,
  output logic [6:0]          duty_i_o,
  output logic [6:0]          duty_q_o,
  output logic [6:0]          skew_q_o,
  output logic [1:0]          pd_select_o,
  output logic                pd_window_o,
  output logic                pd_cmp_clk_o,
  output logic [6:0]          pd_trim_o,
  input  logic                pd_cmp_i
);

  // Registers
  logic                enable, idle, checker_enable, calibrate, force_idle;
  pattern_e            pattern;
  logic [2:0]          pre, post;
  logic                preset_refused;
  logic [7:0]          timeout_clock, timeout_calibrate, timeout_wake, timeout_phase;
  logic                override;
  logic [6:0]          override_pu, override_pd;
  logic [TrimBits-1:0] override_trim;
  logic                override_phase;
  phase_codes_t        override_phase_codes;
  logic                errors_clear;
  logic [15:0]         errors;
  logic [StatusBits-1:0] status;

  // Sequencer and searches
  state_e              state;
  logic                cal_done, cal_failed, clock_fault, timeout, phase_failed;
  logic                phase_start, phase_abort, phase_done, phase_fail;
  phase_codes_t        phase_work, phase_codes;
  pd_select_e          pd_select;
  logic                clock_start, clock_done;
  logic [2:0]          clock_missing;
  logic                zcal_start, zcal_abort, zcal_done, zcal_fail;
  search_e             zcal_search;
  logic [7:0]          zcal_trial, zcal_result;
  logic [6:0]          found_pu, found_pd, work_pd;
  logic [TrimBits-1:0] found_trim, work_trim;
  logic                checker_locked;
  logic [31:0]         word;

  tura_regs #(
    .TrimBits (TrimBits)
  ) u_regs (
    .clk_i                  (clk_word_i),
    .rst_i                  (rst_i),
    .reg_write_i            (reg_write_i),
    .reg_address_i          (reg_address_i),
    .reg_write_data_i       (reg_write_data_i),
    .reg_read_data_o        (reg_read_data_o),
    .enable_o               (enable),
    .idle_o                 (idle),
    .pattern_o              (pattern),
    .checker_enable_o       (checker_enable),
    .calibrate_o            (calibrate),
    .force_idle_i           (force_idle),
    .pre_o                  (pre),
    .post_o                 (post),
    .preset_refused_o       (preset_refused),
    .timeout_clock_o        (timeout_clock),
    .timeout_calibrate_o    (timeout_calibrate),
    .timeout_wake_o         (timeout_wake),
    .timeout_phase_o        (timeout_phase),
    .override_o             (override),
    .override_pu_o          (override_pu),
    .override_pd_o          (override_pd),
    .override_trim_o        (override_trim),
    .zpu_i                  (zpu_o),
    .zpd_i                  (zpd_o),
    .trim_i                 (cmp_trim_o),
    .override_phase_o       (override_phase),
    .override_phase_codes_o (override_phase_codes),
    .phase_codes_i          (phase_codes),
    .errors_clear_o         (errors_clear),
    .errors_i               (errors),
    .status_i               (status)
  );

  assign status[StatState +: 4]    = state;
  assign status[StatCalDone]       = cal_done;
  assign status[StatCalFailed]     = cal_failed;
  assign status[StatClockFault]    = clock_fault;
  assign status[StatPresetRefused] = preset_refused;
  assign status[StatTimeout]       = timeout;
  assign status[StatCheckerLocked] = checker_locked;
  assign status[StatPhaseFailed]   = phase_failed;

  tura_sequencer #(
    .TrimBits (TrimBits)
  ) u_sequencer (
    .clk_i                  (clk_word_i),
    .rst_i                  (rst_i),
    .enable_i               (enable),
    .idle_i                 (idle),
    .calibrate_i            (calibrate),
    .force_idle_o           (force_idle),
    .timeout_calibrate_i    (timeout_calibrate),
    .timeout_wake_i         (timeout_wake),
    .timeout_phase_i        (timeout_phase),
    .clock_start_o          (clock_start),
    .clock_done_i           (clock_done),
    .clock_missing_i        (|clock_missing),
    .phase_start_o          (phase_start),
    .phase_abort_o          (phase_abort),
    .phase_done_i           (phase_done),
    .phase_fail_i           (phase_fail),
    .phase_work_i           (phase_work),
    .zcal_start_o           (zcal_start),
    .zcal_abort_o           (zcal_abort),
    .zcal_search_o          (zcal_search),
    .zcal_done_i            (zcal_done),
    .zcal_fail_i            (zcal_fail),
    .zcal_result_i          (zcal_result),
    .override_i             (override),
    .override_pu_i          (override_pu),
    .override_pd_i          (override_pd),
    .override_trim_i        (override_trim),
    .override_phase_i       (override_phase),
    .override_phase_codes_i (override_phase_codes),
    .checker_enable_i       (checker_enable),
    .checker_locked_i       (checker_locked),
    .state_o                (state),
    .cal_done_o             (cal_done),
    .cal_failed_o           (cal_failed),
    .clock_fault_o          (clock_fault),
    .timeout_o              (timeout),
    .phase_failed_o         (phase_failed),
    .phase_timeout_o        (),
    .zpu_o                  (zpu_o),
    .zpd_o                  (zpd_o),
    .found_pu_o             (found_pu),
    .found_pd_o             (found_pd),
    .found_trim_o           (found_trim),
    .work_pd_o              (work_pd),
    .work_trim_o            (work_trim),
    .phase_codes_o          (phase_codes)
  );

  tura_clock_check u_clock_check (
    .clk_i     (clk_word_i),
    .rst_i     (rst_i),
    .monitor_i (monitor_i),
    .start_i   (clock_start),
    .window_i  (timeout_clock),
    .done_o    (clock_done),
    .missing_o (clock_missing)
  );

  tura_zcal #(
    .TrimBits (TrimBits)
  ) u_zcal (
    .clk_i     (clk_word_i),
    .rst_i     (rst_i),
    .start_i   (zcal_start),
    .abort_i   (zcal_abort),
    .search_i  (zcal_search),
    .cmp_i     (cmp_i),
    .cmp_clk_o (cmp_clk_o),
    .trial_o   (zcal_trial),
    .done_o    (zcal_done),
    .fail_o    (zcal_fail),
    .result_o  (zcal_result)
  );

  tura_phasecal u_phasecal (
    .clk_i        (clk_word_i),
    .rst_i        (rst_i),
    .start_i      (phase_start),
    .abort_i      (phase_abort),
    .pd_cmp_i     (pd_cmp_i),
    .pd_select_o  (pd_select),
    .pd_window_o  (pd_window_o),
    .pd_cmp_clk_o (pd_cmp_clk_o),
    .codes_o      (phase_work),
    .done_o       (phase_done),
    .fail_o       (phase_fail)
  );

  // Phase trims and detector
  assign duty_i_o    = phase_codes.duty_i;
  assign duty_q_o    = phase_codes.duty_q;
  assign skew_q_o    = phase_codes.skew_q;
  assign pd_trim_o   = phase_codes.trim;
  assign pd_select_o = pd_select;

  // Replica legs and comparator
`include "tura_replica_drive.svh"

  // Cell modes: pre-cursor cells first, then post-cursor, the rest main
  always_ff @(posedge clk_word_i) begin
    if (rst_i) begin
      mode_o <= '0;
    end else begin
      for (int n = 0; n < NumCells; n++) begin
        if (state != StateActive) begin
          mode_o[2 * n +: 2] <= ModeHighZ;
        end else if (n < int'(pre)) begin
          mode_o[2 * n +: 2] <= ModePre;
        end else if (n < int'(pre) + int'(post)) begin
          mode_o[2 * n +: 2] <= ModePost;
        end else begin
          mode_o[2 * n +: 2] <= ModeMain;
        end
      end
    end
  end

  // Data path
  tura_prbs_gen u_prbs_gen (
    .clk_i     (clk_word_i),
    .rst_i     (rst_i),
    .pattern_i (pattern),
    .word_i    (word_i),
    .word_o    (word)
  );

  tura_ser32to16 u_ser32to16 (
    .clk_i      (clk_half_i),
    .word_clk_i (clk_word_i),
    .word_i     (word),
    .data_o     (data_o)
  );

  tura_prbs_check u_prbs_check (
    .clk_i      (clk_word_i),
    .rst_i      (rst_i),
    .enable_i   (checker_enable && state == StateActive),
    .pattern_i  (pattern),
    .rx_word_i  (rx_word_i),
    .rx_valid_i (rx_valid_i),
    .clear_i    (errors_clear),
    .locked_o   (checker_locked),
    .errors_o   (errors)
  );

  // The top trial bit is used only with an 8-bit trim
  logic unused_trial;
  assign unused_trial = zcal_trial[7];

  // Parameter checks
  if (TrimBits < 4 || TrimBits > 8) begin : gen_bad_trim_bits
    $error("tura_digital: TrimBits must be 4 to 8, the width of the zcal_code trim field");
  end

endmodule
