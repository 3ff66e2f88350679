// Host registers of the lane, on the word clock.
//
// The layout is that of tura_pkg. A preset write whose counts are out of range is refused: the
// register keeps its value and the refused flag is set until the next preset write is taken.
// Calibrate is a one-cycle pulse, and the sequencer can set the idle bit itself after a failure.

module tura_regs import tura_pkg::*; #(
  parameter int unsigned TrimBits = 7
) (
  input  logic                clk_i,
  input  logic                rst_i,

  input  logic                reg_write_i,
  input  logic [4:0]          reg_address_i,
  input  logic [31:0]         reg_write_data_i,
  output logic [31:0]         reg_read_data_o,

  output logic                enable_o,
  output logic                idle_o,
  output pattern_e            pattern_o,
  output logic                checker_enable_o,
  output logic                calibrate_o,
  input  logic                force_idle_i,

  output logic [2:0]          pre_o,
  output logic [2:0]          post_o,
  output logic                preset_refused_o,

  output logic [7:0]          timeout_clock_o,
  output logic [7:0]          timeout_calibrate_o,
  output logic [7:0]          timeout_wake_o,
  output logic [7:0]          timeout_phase_o,

  output logic                override_o,
  output logic [6:0]          override_pu_o,
  output logic [6:0]          override_pd_o,
  output logic [TrimBits-1:0] override_trim_o,
  input  logic [6:0]          zpu_i,
  input  logic [6:0]          zpd_i,
  input  logic [TrimBits-1:0] trim_i,

  output logic                override_phase_o,
  output phase_codes_t        override_phase_codes_o,
  input  phase_codes_t        phase_codes_i,

  output logic                errors_clear_o,
  input  logic [15:0]         errors_i,
  input  logic [StatusBits-1:0] status_i
);

  logic [2:0]  preset_select_q;
  logic [7:0]  preset_q [NumPresets];
  logic [31:0] timeouts_q;

  logic       write_control, write_preset, write_zcal, write_phase;
  logic [2:0] write_index;
  logic [2:0] write_pre, write_post;

  assign write_control = reg_write_i && reg_address_i == RegControl;
  assign write_zcal    = reg_write_i && reg_address_i == RegZcalCode;
  assign write_phase   = reg_write_i && reg_address_i == RegPhaseCode;
  assign write_preset  = reg_write_i && reg_address_i >= RegPreset0 &&
                         reg_address_i < RegPreset0 + 5'(NumPresets);
  assign write_index   = 3'(reg_address_i - RegPreset0);
  assign write_pre     = reg_write_data_i[PresetPre +: 3];
  assign write_post    = reg_write_data_i[PresetPost +: 3];

  // Control
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      enable_o    <= 1'b0;
      idle_o      <= 1'b0;
      pattern_o   <= PatternPrbs7;
      checker_enable_o   <= 1'b0;
      calibrate_o <= 1'b0;
    end else begin
      calibrate_o <= write_control && reg_write_data_i[CtrlCalibrate];
      if (write_control) begin
        enable_o  <= reg_write_data_i[CtrlEnable];
        idle_o    <= reg_write_data_i[CtrlIdle];
        pattern_o <= pattern_e'(reg_write_data_i[CtrlPattern +: 2]);
        checker_enable_o <= reg_write_data_i[CtrlChecker];
      end
      if (force_idle_i) idle_o <= 1'b1;
    end
  end

  // Presets
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      preset_select_q  <= '0;
      preset_refused_o <= 1'b0;
      for (int n = 0; n < NumPresets; n++) preset_q[n] <= PresetReset[8 * n +: 8];
    end else begin
      if (reg_write_i && reg_address_i == RegPresetSelect) begin
        preset_select_q <= reg_write_data_i[2:0];
      end
      if (write_preset) begin
        if (preset_valid(write_pre, write_post)) begin
          preset_q[write_index] <= {1'b0, write_post, 1'b0, write_pre};
          preset_refused_o      <= 1'b0;
        end else begin
          preset_refused_o <= 1'b1;
        end
      end
    end
  end

  assign pre_o  = preset_q[preset_select_q][PresetPre +: 3];
  assign post_o = preset_q[preset_select_q][PresetPost +: 3];

  // Time-outs
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      timeouts_q <= TimeoutsReset;
    end else if (reg_write_i && reg_address_i == RegTimeouts) begin
      timeouts_q <= reg_write_data_i;
    end
  end

  assign timeout_clock_o     = timeouts_q[TimeoutClock +: 8];
  assign timeout_calibrate_o = timeouts_q[TimeoutCalibrate +: 8];
  assign timeout_wake_o      = timeouts_q[TimeoutWake +: 8];
  assign timeout_phase_o     = timeouts_q[TimeoutPhase +: 8];

  // Code override and error clear
  assign override_o      = write_zcal && reg_write_data_i[ZcalOverride];
  assign override_pu_o   = reg_write_data_i[ZcalPu +: 7];
  assign override_pd_o   = reg_write_data_i[ZcalPd +: 7];
  assign override_trim_o = reg_write_data_i[ZcalTrim +: TrimBits];
  assign errors_clear_o  = reg_write_i && reg_address_i == RegErrors;

  assign override_phase_o              = write_phase && reg_write_data_i[PhaseOverride];
  assign override_phase_codes_o.duty_i = reg_write_data_i[PhaseDutyI +: 7];
  assign override_phase_codes_o.duty_q = reg_write_data_i[PhaseDutyQ +: 7];
  assign override_phase_codes_o.skew_q = reg_write_data_i[PhaseSkewQ +: 7];
  assign override_phase_codes_o.trim   = reg_write_data_i[PhaseTrim +: 7];

  // Read. The phase codes are packed outside the process, because Icarus warns on a member
  // select of a struct inside always_comb.
  logic [31:0] phase_read;

  assign phase_read = {1'b0, phase_codes_i.trim, 1'b0, phase_codes_i.skew_q, 1'b0,
                       phase_codes_i.duty_q, 1'b0, phase_codes_i.duty_i};

  always_comb begin
    reg_read_data_o = '0;
    case (reg_address_i)
      RegControl: begin
        reg_read_data_o[CtrlEnable]       = enable_o;
        reg_read_data_o[CtrlIdle]         = idle_o;
        reg_read_data_o[CtrlPattern +: 2] = pattern_o;
        reg_read_data_o[CtrlChecker]      = checker_enable_o;
      end
      RegStatus:       reg_read_data_o[StatusBits-1:0] = status_i;
      RegPresetSelect: reg_read_data_o[2:0] = preset_select_q;
      RegZcalCode: begin
        reg_read_data_o[ZcalPu +: 7]          = zpu_i;
        reg_read_data_o[ZcalPd +: 7]          = zpd_i;
        reg_read_data_o[ZcalTrim +: TrimBits] = trim_i;
      end
      RegErrors:   reg_read_data_o[15:0] = errors_i;
      RegTimeouts: reg_read_data_o       = timeouts_q;
      RegPhaseCode: reg_read_data_o       = phase_read;
      default: begin
        if (reg_address_i >= RegPreset0 && reg_address_i < RegPreset0 + 5'(NumPresets)) begin
          reg_read_data_o[7:0] = preset_q[3'(reg_address_i - RegPreset0)];
        end
      end
    endcase
  end

endmodule
