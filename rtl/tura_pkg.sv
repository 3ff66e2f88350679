// Register map, cell modes and calibration conventions of the TURA logic.

package tura_pkg;

  // Register addresses on the host port (cw domain)
  localparam logic [4:0] RegControl      = 5'd0;
  localparam logic [4:0] RegStatus       = 5'd1;
  localparam logic [4:0] RegPresetSelect = 5'd2;
  localparam logic [4:0] RegPreset0      = 5'd3;   // preset n sits at RegPreset0 + n, n = 0 to 7
  localparam logic [4:0] RegZcalCode     = 5'd11;
  localparam logic [4:0] RegErrors       = 5'd12;
  localparam logic [4:0] RegTimeouts     = 5'd13;
  localparam logic [4:0] RegPhaseCode    = 5'd14;

  localparam int unsigned NumPresets = 8;

  // control
  localparam int unsigned CtrlEnable    = 0;   // bring the lane up and keep it active
  localparam int unsigned CtrlIdle      = 1;   // cells high impedance; clocks, codes and PRBS run on
  localparam int unsigned CtrlPattern   = 2;   // two bits, pattern_e
  localparam int unsigned CtrlChecker   = 4;   // checker enable
  localparam int unsigned CtrlCalibrate = 5;   // write 1 to calibrate; reads 0

  typedef enum logic [1:0] {
    PatternWord   = 2'd0,
    PatternPrbs7  = 2'd1,
    PatternPrbs15 = 2'd2,
    PatternPrbs31 = 2'd3
  } pattern_e;

  // status (read only)
  localparam int unsigned StatState         = 0;   // four bits, state_e
  localparam int unsigned StatCalDone       = 4;
  localparam int unsigned StatCalFailed     = 5;
  localparam int unsigned StatClockFault    = 6;
  localparam int unsigned StatPresetRefused = 7;
  localparam int unsigned StatTimeout       = 8;
  localparam int unsigned StatCheckerLocked = 9;
  localparam int unsigned StatPhaseFailed   = 10;
  localparam int unsigned StatusBits        = 11;

  typedef enum logic [3:0] {
    StateReset       = 4'd0,
    StateClockCheck  = 4'd1,
    StateCalOffset   = 4'd2,
    StateCalPulldown = 4'd3,
    StateCalPullup   = 4'd4,
    StateLoadPreset  = 4'd5,
    StateActive      = 4'd6,
    StateIdle        = 4'd7,
    StateWake        = 4'd8,
    StatePhaseCal    = 4'd9
  } state_e;

  // preset n: pre-cursor cells in [2:0], post-cursor cells in [6:4]. Pre 0 to 3, post 0 to 4 and
  // pre + post at most 6 are taken; every other cell carries main data.
  localparam int unsigned PresetPre  = 0;
  localparam int unsigned PresetPost = 4;
  localparam int unsigned MaxPre     = 3;
  localparam int unsigned MaxPost    = 4;
  localparam int unsigned MaxTaps    = 6;

  // zcal_code: zpu in [6:0], zpd in [14:8], comparator trim in [23:16]. A write with bit 31 set
  // loads the codes as found codes (override); a read gives the codes in use.
  localparam int unsigned ZcalPu       = 0;
  localparam int unsigned ZcalPd       = 8;
  localparam int unsigned ZcalTrim     = 16;
  localparam int unsigned ZcalOverride = 31;

  // phase_code: duty_i in [6:0], duty_q in [14:8], skew_q in [22:16], detector comparator trim in
  // [30:24], override in bit 31, as zcal_code
  localparam int unsigned PhaseDutyI    = 0;
  localparam int unsigned PhaseDutyQ    = 8;
  localparam int unsigned PhaseSkewQ    = 16;
  localparam int unsigned PhaseTrim     = 24;
  localparam int unsigned PhaseOverride = 31;

  // timeouts, in word clocks: clock check in [7:0], calibration in [15:8] (units of 4 word
  // clocks), wake in [23:16], phase calibration in [31:24] (units of 4 word clocks)
  localparam int unsigned TimeoutClock     = 0;
  localparam int unsigned TimeoutCalibrate = 8;
  localparam int unsigned TimeoutWake      = 16;
  localparam int unsigned TimeoutPhase     = 24;

  // Cell n takes mode_o[2n+1:2n]. Pre and post cells drive their tap inverted.
  typedef enum logic [1:0] {
    ModeHighZ = 2'b00,
    ModePre   = 2'b01,
    ModeMain  = 2'b10,
    ModePost  = 2'b11
  } mode_e;

  localparam int unsigned NumCells = 16;
  localparam int unsigned CodeBits = 7;

  // Calibration conventions. cmp_i is 1 when the comparator's inp is above inn.
  //   Offset trim: both inputs on the reference; a higher trim code moves the decision towards 1.
  //   Pull-down search: inp is the pull-down replica against Rref to vdd, so 1 means too weak.
  //   Pull-up search: inp is the pull-up replica against the pull-down copy, so 1 means too strong.
  // A higher zpu or zpd code turns more fingers on and makes its leg stronger.

  // Calibration searches, in the order they run
  typedef enum logic [1:0] {
    SearchOffset   = 2'd0,
    SearchPulldown = 2'd1,
    SearchPullup   = 2'd2
  } search_e;

  // Phase calibration conventions. Each measure of the detector rises with its code, and a
  // decision of 1 (outp above outn) means the measure is positive, so the code is too high. The
  // detector comparator's offset trim runs at select 3, where the detector rests, and a higher trim
  // moves its decision towards 1, so the same rule holds for all four searches.
  typedef struct packed {
    logic [6:0] trim;
    logic [6:0] skew_q;
    logic [6:0] duty_q;
    logic [6:0] duty_i;
  } phase_codes_t;

  typedef enum logic [1:0] {
    SelectDutyI = 2'd0,
    SelectDutyQ = 2'd1,
    SelectSkewQ = 2'd2,
    SelectRest  = 2'd3
  } pd_select_e;

  // Reset values of the registers
  // phase calibration 32 x 4 word clocks, wake 64 word clocks, calibration 32 x 4 word clocks,
  // clock check 32 word clocks
  localparam logic [31:0] TimeoutsReset = 32'h2040_2020;
  localparam logic [6:0]  CodeReset     = 7'd64;
  localparam phase_codes_t PhaseReset   = {4{CodeReset}};

  // Presets 0 to 4 step the post-cursor cells from 0 to 4, and 5 to 7 add one pre-cursor cell to
  // 1, 2 and 3 post-cursor cells. Preset n sits in bits [8n+7:8n].
  localparam logic [8*NumPresets-1:0] PresetReset = 64'h3121_1140_3020_1000;

  function automatic logic preset_valid(logic [2:0] pre, logic [2:0] post);
    return pre <= 3'(MaxPre) && post <= 3'(MaxPost) && 4'(pre) + 4'(post) <= 4'(MaxTaps);
  endfunction

  // PRBS words. Bit 0 of a word is sent first, and b[n] = b[n - tap] ^ b[n - degree] with
  // degree and tap 7 and 6, 15 and 14, or 31 and 28. Each seed is the first word that follows a
  // register of all ones, so a word held in reset is itself part of the sequence.
  localparam logic [31:0] SeedPrbs7  = 32'h4f14_3040;
  localparam logic [31:0] SeedPrbs15 = 32'h3000_4000;
  localparam logic [31:0] SeedPrbs31 = 32'h7000_0000;

  function automatic logic [31:0] prbs_seed(pattern_e pattern);
    case (pattern)
      PatternPrbs15: return SeedPrbs15;
      PatternPrbs31: return SeedPrbs31;
      default:       return SeedPrbs7;
    endcase
  endfunction

  // One step of the recurrence per bit, with `last` as the history
  function automatic logic [31:0] prbs_step(logic [31:0] last, logic [31:0] word, bit check,
                                            int unsigned degree, int unsigned tap);
    logic [63:0] stream;
    logic [31:0] result;
    stream = {word, last};
    for (int unsigned i = 0; i < 32; i++) begin
      result[i] = stream[32 + i - tap] ^ stream[32 + i - degree];
      if (check) begin
        result[i] ^= stream[32 + i];
      end else begin
        stream[32 + i] = result[i];
      end
    end
    return result;
  endfunction

  // The word that follows `last`
  function automatic logic [31:0] prbs_next(logic [31:0] last, pattern_e pattern);
    case (pattern)
      PatternPrbs15: return prbs_step(last, '0, 1'b0, 15, 14);
      PatternPrbs31: return prbs_step(last, '0, 1'b0, 31, 28);
      default:       return prbs_step(last, '0, 1'b0, 7, 6);
    endcase
  endfunction

  // Bits of `word` that break the recurrence, with `last` received just before it
  function automatic logic [31:0] prbs_mismatch(logic [31:0] last, logic [31:0] word,
                                                pattern_e pattern);
    case (pattern)
      PatternPrbs15: return prbs_step(last, word, 1'b1, 15, 14);
      PatternPrbs31: return prbs_step(last, word, 1'b1, 31, 28);
      default:       return prbs_step(last, word, 1'b1, 7, 6);
    endcase
  endfunction

endpackage
