// Testbench of the phase model and detector: edge times, slot widths and each measure for the
// bench errors and codes given as plusargs (+duty_i, +duty_q, +skew_q; the errors as the model reads
// them)
module tb_tura_model_phases;

  timeunit 1ps;
  timeprecision 1fs;

  logic [6:0] duty_i = 7'd64, duty_q = 7'd64, skew_q = 7'd64;
  logic [1:0] select = 2'd3;
  logic       window = 1'b0;
  real        rise [4], fall [4], shift [4], width [4];
  real        out;

  tura_model_phases u_phases (
    .duty_i_i     (duty_i),
    .duty_q_i     (duty_q),
    .skew_q_i     (skew_q),
    .rise_o       (rise),
    .fall_o       (fall),
    .slot_shift_o (shift),
    .slot_width_o (width)
  );

  tura_model_phase_detector u_detector (
    .rise_i   (rise),
    .fall_i   (fall),
    .select_i (select),
    .window_i (window),
    .out_o    (out)
  );

  initial begin
    int code;
    if ($value$plusargs("duty_i=%d", code)) duty_i = 7'(code);
    if ($value$plusargs("duty_q=%d", code)) duty_q = 7'(code);
    if ($value$plusargs("skew_q=%d", code)) skew_q = 7'(code);
    #1000;
    foreach (width[k]) $display("slot_width_%0d_ps = %.6f", k, width[k] * 1e12);
    foreach (shift[k]) $display("slot_shift_%0d_ps = %.6f", k, shift[k] * 1e12);
    for (int s = 0; s < 4; s++) begin
      select = 2'(s);
      #640;
      window = 1'b1;
      #1280;
      window = 1'b0;
      #1;
      $display("detector_%0d_v = %.9f", s, out);
    end
    $finish;
  end

endmodule
