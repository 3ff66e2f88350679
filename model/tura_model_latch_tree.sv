// 16:4 latch tree and retiming: each half word from the logic becomes one frame of 16 slots.

module tura_model_latch_tree
  import tura_model_pkg::*;
(
  input  logic                 clk_half_i,
  input  logic [BlockBits-1:0] data_i,
  output logic [BlockBits-1:0] bits_o,
  output real                  origin_o,
  output int unsigned          block_o
);

  timeunit 1ps;
  timeprecision 1fs;

  real launch_time;
  real last_launch;
  int  launches;

  initial begin
    block_o = 0;
    launches = 0;
  end

  // Launch edges, with the c1 period checked against 16 UI
  always @(posedge clk_half_i) begin
    last_launch = launch_time;
    launch_time = now();
    launches++;
    if (launches > 2) begin
      automatic real period = launch_time - last_launch;
      automatic real expected = BlockBits * param("ui");
      assert (period > 0.995 * expected && period < 1.005 * expected)
        else $fatal(1, "tura_model_latch_tree: c1 period %g s, expected %g s (16 UI)", period, expected);
    end
  end

  // The 16:8 stage captures on the falling edge what the logic launched on the rising edge.
  // latency_word runs from that launch to the middle of bit 0's main edge at the pad, so the
  // frame starts that long after the launch, less the main tap delay and slot 0's own error.
  always @(negedge clk_half_i) begin
    if (launches > 0) begin
      bits_o   = data_i;
      origin_o = launch_time + param("latency_word") - param("delay_main") - slot_edge(0);
      block_o <= block_o + 1;
    end
  end

endmodule
