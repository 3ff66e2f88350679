// Logic side of the lane for cosimulation in ngspice.
//
// tura_digital runs with its host port, checker and calibration inputs held quiet, which leaves
// PRBS7 from reset on. The ports are one input and one output vector because the Verilator bridge
// of d_cosim lists ports in its own order.

module tura_lane_cosim (
  input  logic [2:0]  in,
  output logic [15:0] data
);

  logic reset, c1, cw;

  assign reset = in[0];
  assign c1    = in[1];
  assign cw    = in[2];

  tura_digital u_digital (
    .clk_word_i       (cw),
    .clk_half_i       (c1),
    .rst_i            (reset),
    .reg_write_i      (1'b0),
    .reg_address_i    ('0),
    .reg_write_data_i ('0),
    .reg_read_data_o  (),
    .word_i           ('0),
    .data_o           (data),
    .rx_word_i        ('0),
    .rx_valid_i       (1'b0),
    .mode_o           (),
    .zpu_o            (),
    .zpd_o            (),
    .cal_short_o      (),
    .cal_pullup_o     (),
    .cmp_trim_o       (),
    .cmp_clk_o        (),
    .cmp_i            (1'b0),
    .rep_pd_code_o    (),
    .rep_pd_half_o    (),
    .rep_pdc_code_o   (),
    .rep_pu_code_o    (),
    .rep_pu_half_o    (),
    .monitor_i        ('0),
    .duty_i_o         (),
    .duty_q_o         (),
    .skew_q_o         (),
    .pd_select_o      (),
    .pd_window_o      (),
    .pd_cmp_clk_o     (),
    .pd_trim_o        (),
    .pd_cmp_i         (1'b0)
  );

endmodule
