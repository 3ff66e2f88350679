// Reset test of tura_digital under Icarus: no output may be x or z after reset.
`timescale 1ps / 1ps

module tura_reset_test;

  localparam int unsigned TrimBits = 7;

  logic c1 = 1'b0, cw = 1'b0, rst = 1'b1;

  initial begin #95;  forever begin c1 = !c1; #320; end end
  initial begin #110; forever begin cw = !cw; #640; end end

  // Inputs at known values
  logic [4:0]          reg_address = '0;
  logic [31:0]         reg_read_data;
  logic [15:0]         data;
  logic [31:0]         mode;
  logic [6:0]          zpu, zpd, rep_pd_code, rep_pdc_code, rep_pu_code;
  logic                cal_short, cal_pullup, cmp_clk, rep_pd_half, rep_pu_half;
  logic [TrimBits-1:0] cmp_trim;
  logic [6:0]          duty_i, duty_q, skew_q, pd_trim;
  logic [1:0]          pd_select;
  logic                pd_window, pd_cmp_clk;

  tura_digital #(
    .TrimBits (TrimBits)
  ) u_digital (
    .clk_word_i       (cw),
    .clk_half_i       (c1),
    .rst_i            (rst),
    .reg_write_i      (1'b0),
    .reg_address_i    (reg_address),
    .reg_write_data_i (32'h0),
    .reg_read_data_o  (reg_read_data),
    .word_i           (32'h0),
    .data_o           (data),
    .rx_word_i        (32'h0),
    .rx_valid_i       (1'b0),
    .mode_o           (mode),
    .zpu_o            (zpu),
    .zpd_o            (zpd),
    .cal_short_o      (cal_short),
    .cal_pullup_o     (cal_pullup),
    .cmp_trim_o       (cmp_trim),
    .cmp_clk_o        (cmp_clk),
    .cmp_i            (1'b0),
    .rep_pd_code_o    (rep_pd_code),
    .rep_pd_half_o    (rep_pd_half),
    .rep_pdc_code_o   (rep_pdc_code),
    .rep_pu_code_o    (rep_pu_code),
    .rep_pu_half_o    (rep_pu_half),
    .monitor_i        (3'b000),
    .duty_i_o         (duty_i),
    .duty_q_o         (duty_q),
    .skew_q_o         (skew_q),
    .pd_select_o      (pd_select),
    .pd_window_o      (pd_window),
    .pd_cmp_clk_o     (pd_cmp_clk),
    .pd_trim_o        (pd_trim),
    .pd_cmp_i         (1'b0)
  );

  int unsigned unknown = 0;

  // Narrower outputs arrive zero-extended
  task automatic expect_known(string name, logic [31:0] value, string when);
    if ($isunknown(value)) begin
      unknown++;
      $display("unknown output %s = %b (%s)", name, value, when);
    end
  endtask

  // Every output, and the read port at every address
  task automatic check_outputs(string when);
    bit read_unknown = 1'b0;
    expect_known("data_o", 32'(data), when);
    expect_known("mode_o", mode, when);
    expect_known("zpu_o", 32'(zpu), when);
    expect_known("zpd_o", 32'(zpd), when);
    expect_known("cal_short_o", 32'(cal_short), when);
    expect_known("cal_pullup_o", 32'(cal_pullup), when);
    expect_known("cmp_trim_o", 32'(cmp_trim), when);
    expect_known("cmp_clk_o", 32'(cmp_clk), when);
    expect_known("rep_pd_code_o", 32'(rep_pd_code), when);
    expect_known("rep_pd_half_o", 32'(rep_pd_half), when);
    expect_known("rep_pdc_code_o", 32'(rep_pdc_code), when);
    expect_known("rep_pu_code_o", 32'(rep_pu_code), when);
    expect_known("rep_pu_half_o", 32'(rep_pu_half), when);
    expect_known("duty_i_o", 32'(duty_i), when);
    expect_known("duty_q_o", 32'(duty_q), when);
    expect_known("skew_q_o", 32'(skew_q), when);
    expect_known("pd_select_o", 32'(pd_select), when);
    expect_known("pd_window_o", 32'(pd_window), when);
    expect_known("pd_cmp_clk_o", 32'(pd_cmp_clk), when);
    expect_known("pd_trim_o", 32'(pd_trim), when);
    for (int address = 0; address < 32; address++) begin
      reg_address = 5'(address);
      #1;
      if ($isunknown(reg_read_data)) begin
        read_unknown = 1'b1;
        $display("unknown output reg_read_data_o = %b at address %0d (%s)", reg_read_data,
                 address, when);
      end
    end
    if (read_unknown) unknown++;
  endtask

  // Three word clocks in reset, then three more after its release
  initial begin
    repeat (3) @(posedge cw);
    @(negedge cw);
    check_outputs("in reset");
    rst = 1'b0;
    repeat (3) @(posedge cw);
    @(negedge cw);
    check_outputs("after reset");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
