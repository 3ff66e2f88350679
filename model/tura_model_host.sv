// Host side of the model testbench: register writes, preset training and the timed sequences.
//
// The host drives tura_digital's register port half a word clock away from the edge that takes
// each write, and asks the lane model for far-end eyes. It checks every received word against the
// recurrence of the pattern it selected, using the received bits before it as history, so a word
// counts as error-free only when it and the bits that seed it arrived intact.

module tura_model_host
  import tura_pkg::*;
  import tura_model_pkg::eye_t;
(
  input  logic        clk_word_i,
  output logic        reg_write_o,
  output logic [4:0]  reg_address_o,
  output logic [31:0] reg_write_data_o,
  input  logic [31:0] reg_read_data_i,
  input  logic [31:0] rx_word_i,
  input  logic        rx_valid_i,
  output logic        eye_start_o,
  output int          eye_bits_o,
  input  logic        eye_done_i,
  input  real         eye_height_i,
  input  real         eye_width_i,
  input  int          eye_bits_i,
  input  int          eye_errors_i
);

  timeunit 1ps;
  timeprecision 1fs;

  pattern_e    pattern = PatternPrbs7;
  logic [31:0] received = '0;
  realtime     clean_time = 0;
  longint      clean_words = 0;
  longint      checked_words = 0;
  longint      checked_errors = 0;

  initial begin
    reg_write_o = 0;
    reg_address_o = '0;
    reg_write_data_o = '0;
    eye_start_o = 0;
    eye_bits_o = 0;
  end

  // Received words

  function automatic int degree(pattern_e which);
    case (which)
      PatternPrbs15: return 15;
      PatternPrbs31: return 31;
      default:       return 7;
    endcase
  endfunction

  function automatic int tap(pattern_e which);
    case (which)
      PatternPrbs15: return 14;
      PatternPrbs31: return 28;
      default:       return 6;
    endcase
  endfunction

  // Bits of word that break b[n] = b[n - tap] ^ b[n - degree], with history[31] sent last
  function automatic int broken_bits(logic [31:0] history, logic [31:0] word, pattern_e which);
    logic [63:0] stream = {word, history};
    int count = 0;
    for (int i = 32; i < 64; i++) begin
      count += int'(stream[i] != (stream[i - tap(which)] ^ stream[i - degree(which)]));
    end
    return count;
  endfunction

  // An all-zero word satisfies every recurrence, and idle cells give exactly that, so it is
  // never counted as error-free.
  always @(posedge clk_word_i) begin
    if (rx_valid_i) begin
      automatic int broken = broken_bits(received, rx_word_i, pattern);
      checked_words++;
      checked_errors += broken;
      if (broken == 0 && rx_word_i != '0) begin
        clean_words++;
        clean_time = $realtime;
      end
      received = rx_word_i;
    end
  end

  // Waits up to limit word clocks for a clean word taken after since; returns its time, or -1
  task automatic wait_clean(realtime since, int limit, output realtime at);
    at = -1;
    repeat (limit) begin
      @(negedge clk_word_i);
      if (clean_words != 0 && clean_time > since) begin
        at = clean_time;
        return;
      end
    end
  endtask

  // Register port

  task automatic write_reg(logic [4:0] address, logic [31:0] value, output realtime taken);
    @(negedge clk_word_i);
    reg_write_o = 1;
    reg_address_o = address;
    reg_write_data_o = value;
    @(posedge clk_word_i);
    taken = $realtime;
    @(negedge clk_word_i);
    reg_write_o = 0;
  endtask

  task automatic write(logic [4:0] address, logic [31:0] value);
    realtime taken;
    write_reg(address, value, taken);
  endtask

  task automatic read(logic [4:0] address, output logic [31:0] value);
    @(negedge clk_word_i);
    reg_address_o = address;
    #1ps;
    value = reg_read_data_i;
  endtask

  function automatic logic [31:0] control(bit enable, bit idle, pattern_e which, bit check,
                                         bit calibrate = 0);
    logic [31:0] value = '0;
    value[CtrlEnable] = enable;
    value[CtrlIdle] = idle;
    value[CtrlPattern +: 2] = which;
    value[CtrlChecker] = check;
    value[CtrlCalibrate] = calibrate;
    return value;
  endfunction

  function automatic logic [31:0] preset(int pre, int post);
    logic [31:0] value = '0;
    value[PresetPre +: 3] = 3'(pre);
    value[PresetPost +: 3] = 3'(post);
    return value;
  endfunction

  task automatic wait_words(int count);
    repeat (count) @(negedge clk_word_i);
  endtask

  // Sequences

  // Enable from reset; bring-up ends at the first error-free word
  task automatic bring_up(realtime reset_release, int limit, output realtime at);
    pattern = PatternPrbs7;
    write(RegControl, control(1, 0, PatternPrbs7, 1));
    wait_clean(reset_release, limit, at);
  endtask

  task automatic measure_eye(int bits, output eye_t eye);
    eye_bits_o = bits;
    eye_start_o = 1;
    wait (eye_done_i);
    eye.height = eye_height_i;
    eye.width = eye_width_i;
    eye.bits = eye_bits_i;
    eye.errors = eye_errors_i;
    eye_start_o = 0;
    wait (!eye_done_i);
  endtask

  // Every legal preset through preset 0, PRBS7, largest far-end eye height kept. A preset
  // takes effect on a word boundary while active, and the far end settles within a few words.
  task automatic train(int bits, int settle_words, output eye_t best, output eye_t all[$]);
    all.delete();
    best.height = -1e30;
    write(RegPresetSelect, 0);
    for (int pre = 0; pre <= MaxPre; pre++) begin
      for (int post = 0; post <= MaxPost; post++) begin
        eye_t eye;
        if (pre + post > MaxTaps) continue;
        write(RegPreset0, preset(pre, post));
        wait_words(settle_words);
        measure_eye(bits, eye);
        eye.pre = pre;
        eye.post = post;
        all.push_back(eye);
        if (eye.height > best.height) best = eye;
      end
    end
    write(RegPreset0, preset(best.pre, best.post));
    wait_words(settle_words);
  endtask

  // PRBS31 on the current preset: the checker must lock before its count is cleared
  task automatic run_prbs31(int bits, int settle_words, output eye_t eye, output longint words,
                            output longint errors, output logic [31:0] checker_errors);
    longint first_words;
    longint first_errors;
    pattern = PatternPrbs31;
    write(RegControl, control(1, 0, PatternPrbs31, 1));
    wait_words(settle_words);
    write(RegErrors, 0);
    first_words = checked_words;
    first_errors = checked_errors;
    measure_eye(bits, eye);
    words = checked_words - first_words;
    errors = checked_errors - first_errors;
    read(RegErrors, checker_errors);
  endtask

  // Idle for idle_words, then wake; wake ends at the first error-free word
  task automatic wake(int idle_words, int limit, output realtime duration);
    realtime taken;
    realtime at;
    write(RegControl, control(1, 1, pattern, 1));
    wait_words(idle_words);
    write_reg(RegControl, control(1, 0, pattern, 1), taken);
    wait_clean(taken, limit, at);
    duration = at < 0 ? -1 : at - taken;
  endtask

endmodule
