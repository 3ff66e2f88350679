// Phase calibration side of the logic for cosimulation in ngspice around the transistor phase
// buffers and detector.
//
// The lane's own sequencer and phase searches run from reset with enable held high. The clock check
// is answered at once as healthy, and the impedance calibration after the phase calibration never
// starts its searches, because the bench has no replica legs. The outcome is printed one word clock
// after the phase calibration ends, once the codes in use are the stored ones.

module tura_phasecal_cosim import tura_pkg::*; (
  input  logic [2:0]  in,
  output logic [31:0] out
);

  localparam int unsigned TrimBits = 7;

  logic reset, cw, pd_cmp;

  assign reset  = in[0];
  assign cw     = in[1];
  assign pd_cmp = in[2];

  state_e              state;
  logic                phase_start, phase_abort, phase_done, phase_fail;
  logic                phase_failed, phase_timeout;
  phase_codes_t        phase_work, phase_codes;
  pd_select_e          pd_select;
  logic                pd_window, pd_cmp_clk;

  tura_sequencer #(
    .TrimBits (TrimBits)
  ) u_sequencer (
    .clk_i                  (cw),
    .rst_i                  (reset),
    .enable_i               (1'b1),
    .idle_i                 (1'b0),
    .calibrate_i            (1'b0),
    .force_idle_o           (),
    .timeout_calibrate_i    (TimeoutsReset[TimeoutCalibrate +: 8]),
    .timeout_wake_i         (TimeoutsReset[TimeoutWake +: 8]),
    .timeout_phase_i        (TimeoutsReset[TimeoutPhase +: 8]),
    .clock_start_o          (),
    .clock_done_i           (1'b1),
    .clock_missing_i        (1'b0),
    .phase_start_o          (phase_start),
    .phase_abort_o          (phase_abort),
    .phase_done_i           (phase_done),
    .phase_fail_i           (phase_fail),
    .phase_work_i           (phase_work),
    .zcal_start_o           (),
    .zcal_abort_o           (),
    .zcal_search_o          (),
    .zcal_done_i            (1'b0),
    .zcal_fail_i            (1'b0),
    .zcal_result_i          ('0),
    .override_i             (1'b0),
    .override_pu_i          ('0),
    .override_pd_i          ('0),
    .override_trim_i        ('0),
    .override_phase_i       (1'b0),
    .override_phase_codes_i (PhaseReset),
    .checker_enable_i       (1'b0),
    .checker_locked_i       (1'b0),
    .state_o                (state),
    .cal_done_o             (),
    .cal_failed_o           (),
    .clock_fault_o          (),
    .timeout_o              (),
    .phase_failed_o         (phase_failed),
    .phase_timeout_o        (phase_timeout),
    .zpu_o                  (),
    .zpd_o                  (),
    .found_pu_o             (),
    .found_pd_o             (),
    .found_trim_o           (),
    .work_pd_o              (),
    .work_trim_o            (),
    .phase_codes_o          (phase_codes)
  );

  tura_phasecal u_phasecal (
    .clk_i        (cw),
    .rst_i        (reset),
    .start_i      (phase_start),
    .abort_i      (phase_abort),
    .pd_cmp_i     (pd_cmp),
    .pd_select_o  (pd_select),
    .pd_window_o  (pd_window),
    .pd_cmp_clk_o (pd_cmp_clk),
    .codes_o      (phase_work),
    .done_o       (phase_done),
    .fail_o       (phase_fail)
  );

  // A wider vector reaches ngspice with its bits out of order, so the four codes and the detector
  // lines fill exactly 32 bits
  assign out = {phase_codes.skew_q, phase_codes.duty_q, phase_codes.duty_i, phase_codes.trim,
                pd_select, pd_window, pd_cmp_clk};

  // Outcome for the bench log
  logic        reported_q;
  int unsigned words_q;

  always_ff @(posedge cw) begin
    if (reset) begin
      reported_q <= 1'b0;
      words_q    <= 0;
    end else begin
      if (state == StatePhaseCal) words_q <= words_q + 1;
      if (!reported_q && state != StatePhaseCal && words_q != 0) begin
        reported_q <= 1'b1;
        $display("phase_logic_done = %0d", !phase_timeout);
        $display("phase_logic_failed = %0d", phase_failed);
        $display("phase_logic_timeout = %0d", phase_timeout);
        $display("phase_logic_trim = %0d", phase_codes.trim);
        $display("phase_logic_duty_i = %0d", phase_codes.duty_i);
        $display("phase_logic_duty_q = %0d", phase_codes.duty_q);
        $display("phase_logic_skew_q = %0d", phase_codes.skew_q);
        $display("phase_logic_words = %0d", words_q);
      end
    end
  end

endmodule
