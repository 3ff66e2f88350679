// Bring-up sequencer of the lane: clock check, phase and impedance calibration, preset, active,
// idle and wake.
//
// Enable starts a clock check, the phase calibration and the three impedance searches, and a
// calibrate command from active or idle repeats them with the cells high impedance. A failed or
// timed-out phase calibration sets its flag, puts every phase code at mid code and goes on, because
// an uncorrected lane still carries data. The impedance codes are stored only when every search
// succeeds, so a failed one keeps the previous codes and parks the lane in idle. Codes reach the
// driver and the phase buffers only while no cell drives, and cells drive only in active, which is
// entered at least SettleWords word clocks after the last code change.

module tura_sequencer import tura_pkg::*; #(
  parameter int unsigned TrimBits    = 7,
  parameter int unsigned SettleWords = 2
) (
  input  logic                clk_i,
  input  logic                rst_i,

  input  logic                enable_i,
  input  logic                idle_i,
  input  logic                calibrate_i,
  output logic                force_idle_o,
  input  logic [7:0]          timeout_calibrate_i,
  input  logic [7:0]          timeout_wake_i,
  input  logic [7:0]          timeout_phase_i,

  output logic                clock_start_o,
  input  logic                clock_done_i,
  input  logic                clock_missing_i,

  output logic                phase_start_o,
  output logic                phase_abort_o,
  input  logic                phase_done_i,
  input  logic                phase_fail_i,
  input  phase_codes_t        phase_work_i,

  output logic                zcal_start_o,
  output logic                zcal_abort_o,
  output search_e             zcal_search_o,
  input  logic                zcal_done_i,
  input  logic                zcal_fail_i,
  input  logic [7:0]          zcal_result_i,

  input  logic                override_i,
  input  logic [6:0]          override_pu_i,
  input  logic [6:0]          override_pd_i,
  input  logic [TrimBits-1:0] override_trim_i,
  input  logic                override_phase_i,
  input  phase_codes_t        override_phase_codes_i,

  input  logic                checker_enable_i,
  input  logic                checker_locked_i,

  output state_e              state_o,
  output logic                cal_done_o,
  output logic                cal_failed_o,
  output logic                clock_fault_o,
  output logic                timeout_o,
  output logic                phase_failed_o,
  output logic                phase_timeout_o,

  output logic [6:0]          zpu_o,
  output logic [6:0]          zpd_o,
  output logic [6:0]          found_pu_o,
  output logic [6:0]          found_pd_o,
  output logic [TrimBits-1:0] found_trim_o,
  output logic [6:0]          work_pd_o,
  output logic [TrimBits-1:0] work_trim_o,
  output phase_codes_t        phase_codes_o
);

  localparam int unsigned SettleBits = $clog2(SettleWords + 1);

  logic                  pending_q;
  logic [9:0]            cal_timer_q;
  logic [9:0]            phase_timer_q;
  phase_codes_t          found_phase_q;
  phase_codes_t          found_phase;
  phase_codes_t          phase_applied_q;
  logic                  phase_pins_q;
  logic [7:0]            wake_timer_q;
  logic                  wake_watch_q;
  logic [SettleBits-1:0] settle_q;

  logic cal_state, settling, cal_expired, phase_expired, codes_steady, go_active;

  assign cal_state     = state_o == StateCalOffset || state_o == StateCalPulldown ||
                         state_o == StateCalPullup;
  assign settling      = state_o == StateLoadPreset || state_o == StateWake;
  assign cal_expired   = cal_timer_q >= {timeout_calibrate_i, 2'b00};
  assign phase_expired = phase_timer_q >= {timeout_phase_i, 2'b00};
  assign codes_steady  = settle_q == '0 && zpu_o == found_pu_o && zpd_o == found_pd_o &&
                         phase_applied_q == found_phase_q;

  // Entry to active from load preset or wake
  assign go_active = settling && enable_i && !idle_i && !pending_q && codes_steady;

  // States
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      state_o         <= StateReset;
      phase_pins_q    <= 1'b0;
      pending_q       <= 1'b0;
      cal_timer_q     <= '0;
      phase_timer_q   <= '0;
      clock_start_o   <= 1'b0;
      phase_start_o   <= 1'b0;
      phase_abort_o   <= 1'b0;
      zcal_start_o    <= 1'b0;
      zcal_abort_o    <= 1'b0;
      zcal_search_o   <= SearchOffset;
      force_idle_o    <= 1'b0;
      cal_done_o      <= 1'b0;
      cal_failed_o    <= 1'b0;
      phase_failed_o  <= 1'b0;
      phase_timeout_o <= 1'b0;
      clock_fault_o   <= 1'b0;
      found_pu_o      <= CodeReset;
      found_pd_o      <= CodeReset;
      found_trim_o    <= TrimBits'(1 << (TrimBits - 1));
      work_pd_o       <= CodeReset;
      work_trim_o     <= TrimBits'(1 << (TrimBits - 1));
    end else begin
      clock_start_o <= 1'b0;
      phase_start_o <= 1'b0;
      phase_abort_o <= 1'b0;
      zcal_start_o  <= 1'b0;
      zcal_abort_o  <= 1'b0;
      force_idle_o  <= 1'b0;
      cal_timer_q   <= cal_state ? cal_timer_q + 1'b1 : '0;
      phase_timer_q <= state_o == StatePhaseCal ? phase_timer_q + 1'b1 : '0;

      if (calibrate_i && (settling || state_o == StateActive || state_o == StateIdle)) begin
        pending_q <= 1'b1;
      end

      if (override_i) begin
        found_pu_o   <= override_pu_i;
        found_pd_o   <= override_pd_i;
        found_trim_o <= override_trim_i;
        cal_done_o   <= 1'b1;
      end

      case (state_o)
        StateReset: begin
          pending_q <= 1'b0;
          if (enable_i) begin
            state_o       <= StateClockCheck;
            clock_start_o <= 1'b1;
          end
        end

        StateClockCheck: begin
          if (clock_done_i) begin
            clock_fault_o <= clock_missing_i;
            if (clock_missing_i) begin
              force_idle_o <= 1'b1;
              state_o      <= StateIdle;
            end else begin
              cal_failed_o    <= 1'b0;
              phase_failed_o  <= 1'b0;
              phase_timeout_o <= 1'b0;
              phase_start_o   <= 1'b1;
              phase_pins_q    <= 1'b1;
              state_o         <= StatePhaseCal;
            end
          end
        end

        // The impedance searches follow whatever the phase calibration gives
        StatePhaseCal: begin
          if (phase_expired || phase_done_i) begin
            if (phase_expired || phase_fail_i) phase_failed_o <= 1'b1;
            phase_timeout_o <= phase_expired;
            phase_abort_o   <= phase_expired;
            phase_pins_q    <= 1'b0;
            zcal_start_o    <= 1'b1;
            zcal_search_o   <= SearchOffset;
            state_o         <= StateCalOffset;
          end
        end

        StateCalOffset, StateCalPulldown, StateCalPullup: begin
          if (cal_expired || (zcal_done_i && zcal_fail_i)) begin
            // Failed: previous codes kept, cells stay high impedance
            zcal_abort_o <= 1'b1;
            cal_failed_o <= 1'b1;
            force_idle_o <= 1'b1;
            state_o      <= StateIdle;
          end else if (zcal_done_i) begin
            case (state_o)
              StateCalOffset: begin
                work_trim_o   <= TrimBits'(zcal_result_i);
                zcal_start_o  <= 1'b1;
                zcal_search_o <= SearchPulldown;
                state_o       <= StateCalPulldown;
              end
              StateCalPulldown: begin
                work_pd_o     <= 7'(zcal_result_i);
                zcal_start_o  <= 1'b1;
                zcal_search_o <= SearchPullup;
                state_o       <= StateCalPullup;
              end
              default: begin
                found_pu_o   <= 7'(zcal_result_i);
                found_pd_o   <= work_pd_o;
                found_trim_o <= work_trim_o;
                cal_done_o   <= 1'b1;
                state_o      <= StateLoadPreset;
              end
            endcase
          end
        end

        StateLoadPreset, StateWake: begin
          if (pending_q || idle_i) begin
            state_o <= StateIdle;
          end else if (go_active) begin
            state_o <= StateActive;
          end
        end

        StateActive: begin
          if (pending_q || idle_i) state_o <= StateIdle;
        end

        StateIdle: begin
          if (pending_q) begin
            pending_q     <= 1'b0;
            clock_start_o <= 1'b1;
            state_o       <= StateClockCheck;
          end else if (!idle_i && !force_idle_o && cal_done_o && !clock_fault_o) begin
            state_o <= StateWake;
          end
        end

        default: state_o <= StateReset;
      endcase

      if (!enable_i && state_o != StateReset) begin
        zcal_abort_o  <= cal_state;
        phase_abort_o <= state_o == StatePhaseCal;
        phase_pins_q  <= 1'b0;
        state_o       <= StateReset;
      end
    end
  end

  // The time-out flag covers the last calibration and the checker lock after the last wake
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      timeout_o    <= 1'b0;
      wake_watch_q <= 1'b0;
      wake_timer_q <= '0;
    end else begin
      if (state_o == StateClockCheck && clock_done_i && !clock_missing_i) timeout_o <= 1'b0;
      if (cal_state && cal_expired) timeout_o <= 1'b1;
      if (state_o == StatePhaseCal && phase_expired) timeout_o <= 1'b1;

      if (go_active) begin
        timeout_o    <= 1'b0;
        wake_watch_q <= 1'b1;
        wake_timer_q <= '0;
      end else if (state_o != StateActive || !checker_enable_i || checker_locked_i) begin
        wake_watch_q <= 1'b0;
      end else if (wake_watch_q) begin
        wake_timer_q <= wake_timer_q + 1'b1;
        if (wake_timer_q + 1'b1 >= timeout_wake_i) begin
          timeout_o    <= 1'b1;
          wake_watch_q <= 1'b0;
        end
      end
    end
  end

  // The top result bit is used only with an 8-bit trim
  logic unused_result;
  assign unused_result = zcal_result_i[7];

  // Stored phase codes: the search's codes when it succeeds, mid code when it fails or runs out of
  // time, or an override. The codes in use are loaded from the next value, so that the buffers go
  // from the last trial to the stored codes without a word clock at the old ones.
  always_comb begin
    found_phase = found_phase_q;
    if (state_o == StatePhaseCal && (phase_expired || phase_done_i)) begin
      found_phase = phase_expired || phase_fail_i ? PhaseReset : phase_work_i;
    end
    if (override_phase_i) found_phase = override_phase_codes_i;
  end

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      found_phase_q <= PhaseReset;
    end else begin
      found_phase_q <= found_phase;
    end
  end

  // Driver and phase codes follow the stored codes only while no cell drives. The cell modes are
  // registered from the state, so drive_q tells when the cells really are off.
  logic drive_q;

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      drive_q         <= 1'b0;
      zpu_o           <= CodeReset;
      zpd_o           <= CodeReset;
      phase_applied_q <= PhaseReset;
      settle_q        <= '0;
    end else begin
      drive_q <= state_o == StateActive;
      if (!drive_q && state_o != StateActive) begin
        zpu_o           <= found_pu_o;
        zpd_o           <= found_pd_o;
        phase_applied_q <= found_phase;
        if (zpu_o != found_pu_o || zpd_o != found_pd_o || phase_applied_q != found_phase) begin
          settle_q <= SettleBits'(SettleWords);
        end else if (settle_q != '0) begin
          settle_q <= settle_q - 1'b1;
        end
      end
    end
  end

  // The phase buffers and the detector trim take the trial codes during the phase calibration.
  // phase_pins_q is high exactly in that state; a flop of its own spares the pins the state decode.
  assign phase_codes_o = phase_pins_q ? phase_work_i : phase_applied_q;

endmodule
