// Lane model on its own: a pattern into data_i, the eye and the far-end levels out.

module tb_tura_model_lane;

  timeunit 1ps;
  timeprecision 1fs;

  import tura_pkg::*;

  localparam realtime HalfPeriod = 320ps;

  logic        c1 = 0;
  logic        cw = 0;
  logic [15:0] data = '0;
  logic [31:0] mode = '0;
  logic [6:0]  zpu = 7'd64;
  logic [6:0]  zpd = 7'd64;
  logic [31:0] rx_word;
  logic        rx_valid;
  logic        eye_start = 0;
  int          eye_bits = 508;
  logic        eye_done;
  real         eye_height;
  real         eye_width;
  real         eye_centre;
  int          eye_folded;
  int          eye_errors;

  string       pattern = "prbs7";
  logic [6:0]  prbs = '1;
  int          bit_count = 0;

  // c1 and cw, with cw rising 15 ps after c1 as from the divider
  initial forever #(HalfPeriod) c1 = ~c1;
  initial begin
    #15ps;
    forever #(2 * HalfPeriod) cw = ~cw;
  end

  function automatic logic next_bit();
    logic value;
    case (pattern)
      "prbs7": begin
        value = prbs[6] ^ prbs[5];
        prbs = {prbs[5:0], value};
      end
      "isolated_one":  value = bit_count % 32 == 0;
      "isolated_zero": value = bit_count % 32 != 0;
      default: $fatal(1, "tb_tura_model_lane: unknown pattern %s", pattern);
    endcase
    bit_count++;
    return value;
  endfunction

  // data_i[0] goes out first
  always @(posedge c1) begin
    for (int i = 0; i < 16; i++) data[i] <= next_bit();
  end

  // Ideal phases
  real no_shift [4] = '{0.0, 0.0, 0.0, 0.0};

  tura_model_lane u_lane (
    .clk_half_i   (c1),
    .clk_word_i   (cw),
    .data_i       (data),
    .mode_i       (mode),
    .zpu_i        (zpu),
    .zpd_i        (zpd),
    .slot_shift_i (no_shift),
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

  // Received PRBS7 checked against its own recurrence
  int   words = 0;
  int   rx_errors = 0;
  logic [6:0] history = '0;
  always @(posedge cw) begin
    if (rx_valid) begin
      for (int i = 0; i < 32; i++) begin
        if (words > 1 && pattern == "prbs7" && rx_word[i] != (history[6] ^ history[5])) rx_errors++;
        history = {history[5:0], rx_word[i]};
      end
      words++;
    end
  end

  initial begin
    automatic int pre = 0;
    automatic int post = 0;
    int code;
    automatic int levels = 0;
    string dump;
    void'($value$plusargs("pattern=%s", pattern));
    void'($value$plusargs("pre=%d", pre));
    void'($value$plusargs("post=%d", post));
    void'($value$plusargs("bits=%d", eye_bits));
    void'($value$plusargs("levels=%d", levels));
    if ($value$plusargs("zpu=%d", code)) zpu = 7'(code);
    if ($value$plusargs("zpd=%d", code)) zpd = 7'(code);
    for (int unit = 0; unit < 16; unit++) begin
      mode[2*unit +: 2] = unit < pre ? ModePre : unit < pre + post ? ModePost : ModeMain;
    end
    if ($test$plusargs("idle")) mode = '0;

    repeat (8) @(posedge c1);
    eye_start = 1;
    wait (eye_done);
    eye_start = 0;
    $display("eye_height_mv = %.3f", eye_height * 1e3);
    $display("eye_width_ui = %.4f", eye_width);
    $display("eye_centre_ui = %.4f", eye_centre);
    $display("eye_bits = %0d", eye_folded);
    $display("eye_errors = %0d", eye_errors);

    // The folded window, for a fold of the same samples by the transistor lane's measurement
    if ($value$plusargs("dump=%s", dump)) begin
      automatic int fd = $fopen(dump, "w");
      automatic real grid = u_lane.u_receiver.grid_i;
      automatic longint first = u_lane.u_receiver.window_first;
      if (fd == 0) $fatal(1, "tb_tura_model_lane: cannot write %s", dump);
      for (int i = 0; i < u_lane.u_receiver.window_size; i++) begin
        $fdisplay(fd, "%.6e %.9e", (first + i) * grid, u_lane.u_receiver.window[i]);
      end
      $fclose(fd);
      $display("window_start_s = %.9e", first * grid);
      $display("window_stop_s = %.9e", (first + u_lane.u_receiver.window_size - 1) * grid);
    end

    // Far-end value at the centre of the bits around the largest one of the last 40
    if (levels > 0) begin
      automatic longint last = u_lane.u_receiver.next_bit - 2;
      automatic longint peak = last;
      real value[longint];
      for (longint k = last - 40; k <= last; k++) begin
        automatic real position = (k + u_lane.u_receiver.phase) * 64;
        automatic longint index = longint'($floor(position));
        value[k] = u_lane.u_receiver.sample_at(index, position - index);
        if (value[k] > value[peak]) peak = k;
      end
      for (int k = -1; k <= 2; k++) $display("level_%0d_mv = %.3f", k, value[peak + k] * 1e3);
    end

    repeat (4) @(posedge cw);
    $display("rx_words = %0d", words);
    $display("rx_errors = %0d", rx_errors);
    $finish;
  end

endmodule
