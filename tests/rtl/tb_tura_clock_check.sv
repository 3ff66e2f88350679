// Testbench of the clock check with monitors at their true rate, stopped, slow and aliased
`timescale 1ps / 1ps

module tb_tura_clock_check;

  logic       cw = 1'b0;
  logic       ck = 1'b0;
  logic       rst = 1'b1;
  logic       start = 1'b0;
  logic [2:0] monitor = '0;
  logic       done;
  logic [2:0] missing;
  int unsigned failures = 0;

  // cw at 781.25 MHz and one bench phase at 6.25 GHz, 40 ps apart
  always #640 cw = !cw;
  initial begin #40; forever begin ck = !ck; #80; end end

  tura_clock_check u_check (
    .clk_i     (cw),
    .rst_i     (rst),
    .monitor_i (monitor),
    .start_i   (start),
    .window_i  (8'd32),
    .done_o    (done),
    .missing_o (missing)
  );

  // Each monitor divides the phase by its own ratio; 0 stops it
  int unsigned divide [3];
  int unsigned count [3] = '{0, 0, 0};

  always @(posedge ck) begin
    for (int m = 0; m < 3; m++) begin
      if (divide[m] != 0) begin
        count[m]++;
        if (count[m] >= divide[m] / 2) begin
          count[m] = 0;
          monitor[m] = !monitor[m];
        end
      end
    end
  end

  task automatic expect_missing(string label, int unsigned d0, int unsigned d1, int unsigned d2,
                                logic [2:0] expected);
    divide = '{d0, d1, d2};
    repeat (4) @(negedge cw);
    start = 1'b1;
    @(negedge cw);
    start = 1'b0;
    repeat (40) begin
      @(negedge cw);
      if (done) break;
    end
    if (!done) begin
      $display("FAIL: %s: no result", label);
      failures++;
    end else if (missing !== expected) begin
      $display("FAIL: %s: missing %b, expected %b", label, missing, expected);
      failures++;
    end
  endtask

  initial begin
    repeat (2) @(negedge cw);
    rst = 1'b0;
    expect_missing("all phases divided by 32", 32, 32, 32, 3'b000);
    expect_missing("second phase stopped", 32, 0, 32, 3'b010);
    expect_missing("all stopped", 0, 0, 0, 3'b111);
    expect_missing("third phase divided by 1024", 32, 32, 1024, 3'b100);

    // Divided by 2, a monitor runs at exactly four periods of cw and every sample sees the same
    // level, which reads as a missing phase although it runs
    expect_missing("first phase divided by 2", 2, 32, 32, 3'b001);
    expect_missing("all phases divided by 32 again", 32, 32, 32, 3'b000);

    if (failures == 0) begin
      $display("PASS: tb_tura_clock_check");
      $finish;
    end else begin
      $fatal(1, "FAIL: tb_tura_clock_check, %0d failures", failures);
    end
  end

endmodule
