// Testbench of the register block: every preset code, read-back, pulses and the idle override
`timescale 1ps / 1ps

module tb_tura_regs;

  import tura_pkg::*;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        write = 1'b0;
  logic [4:0]  address = '0;
  logic [31:0] write_data = '0;
  logic [31:0] read_data;
  logic        enable, idle, checker_on, calibrate, force_idle = 1'b0;
  pattern_e    pattern;
  logic [2:0]  pre, post;
  logic        refused;
  logic [7:0]  timeout_clock, timeout_calibrate, timeout_wake, timeout_phase;
  logic        override, errors_clear;
  logic [6:0]  override_pu, override_pd;
  logic [6:0]  override_trim;
  logic         override_phase;
  phase_codes_t override_phase_codes;
  phase_codes_t phase_codes = {7'd70, 7'd33, 7'd96, 7'd31};
  int unsigned failures = 0;

  always #500 clk = !clk;

  tura_regs #(
    .TrimBits (7)
  ) u_regs (
    .clk_i                  (clk),
    .rst_i                  (rst),
    .reg_write_i            (write),
    .reg_address_i          (address),
    .reg_write_data_i       (write_data),
    .reg_read_data_o        (read_data),
    .enable_o               (enable),
    .idle_o                 (idle),
    .pattern_o              (pattern),
    .checker_enable_o       (checker_on),
    .calibrate_o            (calibrate),
    .force_idle_i           (force_idle),
    .pre_o                  (pre),
    .post_o                 (post),
    .preset_refused_o       (refused),
    .timeout_clock_o        (timeout_clock),
    .timeout_calibrate_o    (timeout_calibrate),
    .timeout_wake_o         (timeout_wake),
    .timeout_phase_o        (timeout_phase),
    .override_o             (override),
    .override_pu_o          (override_pu),
    .override_pd_o          (override_pd),
    .override_trim_o        (override_trim),
    .zpu_i                  (7'd47),
    .zpd_i                  (7'd54),
    .trim_i                 (7'd61),
    .override_phase_o       (override_phase),
    .override_phase_codes_o (override_phase_codes),
    .phase_codes_i          (phase_codes),
    .errors_clear_o         (errors_clear),
    .errors_i               (16'd1234),
    .status_i               (11'h6a5)
  );

  task automatic fail(string message);
    $display("FAIL: %s", message);
    failures++;
  endtask

  task automatic write_reg(logic [4:0] where, logic [31:0] value);
    @(negedge clk);
    write      = 1'b1;
    address    = where;
    write_data = value;
    @(negedge clk);
    write = 1'b0;
  endtask

  task automatic read_reg(logic [4:0] where, output logic [31:0] value);
    address = where;
    #1;
    value = read_data;
  endtask

  task automatic expect_read(logic [4:0] where, logic [31:0] expected, string label);
    logic [31:0] value;
    read_reg(where, value);
    if (value !== expected) fail($sformatf("%s reads %h, expected %h", label, value, expected));
  endtask

  initial begin
    logic [31:0] kept, value;
    bit          valid;

    repeat (2) @(negedge clk);
    rst = 1'b0;

    // Reset values
    @(negedge clk);
    expect_read(RegControl, 32'h4, "control after reset");
    if (pattern != PatternPrbs7 || enable || idle) fail("control fields after reset");
    expect_read(RegTimeouts, TimeoutsReset, "time-outs after reset");
    for (int n = 0; n < NumPresets; n++) begin
      expect_read(RegPreset0 + 5'(n), 32'(PresetReset[8 * n +: 8]), $sformatf("preset %0d", n));
    end

    // Every pre and post count on preset 3, selected
    write_reg(RegPresetSelect, 3);
    for (int p = 0; p < 8; p++) begin
      for (int q = 0; q < 8; q++) begin
        read_reg(RegPreset0 + 5'd3, kept);
        valid = p <= 3 && q <= 4 && p + q <= 6;
        write_reg(RegPreset0 + 5'd3, 32'((q << 4) | p));
        if (valid && (pre != 3'(p) || post != 3'(q) || refused)) begin
          fail($sformatf("pre %0d post %0d refused or not taken", p, q));
        end
        read_reg(RegPreset0 + 5'd3, value);
        if (!valid && (value != kept || !refused)) begin
          fail($sformatf("pre %0d post %0d taken", p, q));
        end
      end
    end

    // Calibrate is one cycle; force idle sets the idle bit
    write_reg(RegControl, 32'h33);
    if (!calibrate) fail("no calibrate pulse");
    @(negedge clk);
    if (calibrate) fail("calibrate pulse longer than one cycle");
    expect_read(RegControl, 32'h13, "control");
    @(negedge clk);
    force_idle = 1'b1;
    @(negedge clk);
    force_idle = 1'b0;
    if (!idle) fail("force idle did not set the idle bit");

    // Code override and the read-only registers
    @(negedge clk);
    write      = 1'b1;
    address    = RegZcalCode;
    write_data = 32'h803d_3620;
    #1;
    if (!override || override_pu != 7'h20 || override_pd != 7'h36 || override_trim != 7'h3d) begin
      fail("override fields");
    end
    write_data = 32'h003d_3620;
    #1;
    if (override) fail("override without bit 31");
    @(negedge clk);
    write = 1'b0;
    expect_read(RegZcalCode, 32'h003d_362f, "zcal_code");
    expect_read(RegStatus, 32'h6a5, "status");
    expect_read(RegErrors, 32'd1234, "errors");

    // Phase code override and read-back: duty_i, duty_q, skew_q, then the detector trim
    @(negedge clk);
    write      = 1'b1;
    address    = RegPhaseCode;
    write_data = 32'hbe40_1f25;
    #1;
    if (!override_phase || override_phase_codes.duty_i != 7'h25 || override_phase_codes.duty_q != 7'h1f ||
        override_phase_codes.skew_q != 7'h40 || override_phase_codes.trim != 7'h3e) begin
      fail("phase override fields");
    end
    if (override) fail("a phase code write overrides the impedance codes");
    write_data = 32'h3e40_1f25;
    #1;
    if (override_phase) fail("phase override without bit 31");
    @(negedge clk);
    write = 1'b0;
    expect_read(RegPhaseCode, 32'h4621_601f, "phase_code");

    // Every time-out field is taken
    expect_read(RegTimeouts, TimeoutsReset, "time-outs before the write");
    write_reg(RegTimeouts, 32'h0911_2233);
    if (timeout_clock != 8'h33 || timeout_calibrate != 8'h22 || timeout_wake != 8'h11 ||
        timeout_phase != 8'h09) begin
      fail("time-out fields");
    end
    expect_read(RegTimeouts, 32'h0911_2233, "time-outs");
    expect_read(5'd20, '0, "unused address");

    if (failures == 0) begin
      $display("PASS: tb_tura_regs");
      $finish;
    end else begin
      $fatal(1, "FAIL: tb_tura_regs, %0d failures", failures);
    end
  end

endmodule
