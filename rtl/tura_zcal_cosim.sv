// Calibration side of the logic for cosimulation in ngspice around the transistor replica legs
// and comparator.
//
// The lane's own sequencer and SAR searches run from reset with enable held high. The bench has no
// phase monitors and no phase detector, so the clock check is answered at once as healthy and the
// phase calibration as done, with every phase code at mid code. The replica and comparator
// lines come from the same assignments as in tura_digital. The outcome is printed when the
// sequencer reaches active or calibration fails, because the output vector has no room for the
// status and driver codes.

module tura_zcal_cosim import tura_pkg::*; (
  input  logic [2:0]  in,
  output logic [31:0] out
);

  localparam int unsigned TrimBits = 7;

  logic reset, cw, cmp;

  assign reset = in[0];
  assign cw    = in[1];
  assign cmp   = in[2];

  state_e              state;
  logic                cal_done, cal_failed, timeout;
  logic                zcal_start, zcal_abort, zcal_done, zcal_fail;
  search_e             zcal_search;
  logic [7:0]          zcal_trial, zcal_result;
  logic [6:0]          zpu, zpd, found_pu, found_pd, work_pd;
  logic [TrimBits-1:0] found_trim, work_trim;
  logic                cmp_clk;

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
    .phase_start_o          (),
    .phase_abort_o          (),
    .phase_done_i           (1'b1),
    .phase_fail_i           (1'b0),
    .phase_work_i           (PhaseReset),
    .zcal_start_o           (zcal_start),
    .zcal_abort_o           (zcal_abort),
    .zcal_search_o          (zcal_search),
    .zcal_done_i            (zcal_done),
    .zcal_fail_i            (zcal_fail),
    .zcal_result_i          (zcal_result),
    .override_i             (1'b0),
    .override_pu_i          ('0),
    .override_pd_i          ('0),
    .override_trim_i        ('0),
    .override_phase_i       (1'b0),
    .override_phase_codes_i (PhaseReset),
    .checker_enable_i       (1'b0),
    .checker_locked_i       (1'b0),
    .state_o                (state),
    .cal_done_o             (cal_done),
    .cal_failed_o           (cal_failed),
    .clock_fault_o          (),
    .timeout_o              (timeout),
    .phase_failed_o         (),
    .phase_timeout_o        (),
    .zpu_o                  (zpu),
    .zpd_o                  (zpd),
    .found_pu_o             (found_pu),
    .found_pd_o             (found_pd),
    .found_trim_o           (found_trim),
    .work_pd_o              (work_pd),
    .work_trim_o            (work_trim),
    .phase_codes_o          ()
  );

  tura_zcal #(
    .TrimBits (TrimBits)
  ) u_zcal (
    .clk_i     (cw),
    .rst_i     (reset),
    .start_i   (zcal_start),
    .abort_i   (zcal_abort),
    .search_i  (zcal_search),
    .cmp_i     (cmp),
    .cmp_clk_o (cmp_clk),
    .trial_o   (zcal_trial),
    .done_o    (zcal_done),
    .fail_o    (zcal_fail),
    .result_o  (zcal_result)
  );

  // Replica legs and comparator
  // The nets carry the names of tura_digital's ports, which the shared assignments drive.
  logic                cal_short_o, cal_pullup_o, rep_pd_half_o, rep_pu_half_o;
  logic [6:0]          rep_pd_code_o, rep_pdc_code_o, rep_pu_code_o;
  logic [TrimBits-1:0] cmp_trim_o;

`include "tura_replica_drive.svh"

  // A wider vector reaches ngspice with its bits out of order, so it stays at 32 bits and the
  // pull-up half finger shares the select line, which it equals.
  assign out = {rep_pu_code_o, rep_pdc_code_o, rep_pd_code_o, cmp_trim_o, rep_pd_half_o, cal_pullup_o,
                cal_short_o, cmp_clk};

  // Outcome for the bench log
  logic reported_q;

  always_ff @(posedge cw) begin
    if (reset) begin
      reported_q <= 1'b0;
    end else if (!reported_q && (state == StateActive || cal_failed)) begin
      reported_q <= 1'b1;
      $display("zcal_logic_done = %0d", cal_done);
      $display("zcal_logic_failed = %0d", cal_failed);
      $display("zcal_logic_timeout = %0d", timeout);
      $display("zcal_logic_trim = %0d", found_trim);
      $display("zcal_logic_zpd = %0d", zpd);
      $display("zcal_logic_zpu = %0d", zpu);
    end
  end

  logic unused;
  assign unused = zcal_trial[7] ^ rep_pu_half_o;

endmodule
