// Logic side of the lane for cosimulation in ngspice.
//
// The PRBS generator runs on the word clock and the 32:16 stage on c1. The ports are one input
// and one output vector because the Verilator bridge of d_cosim lists ports in its own order.

module tura_lane_cosim (
  input  logic [2:0]  in,
  output logic [15:0] data
);

  logic reset, c1, cw;
  logic [31:0] word;

  assign reset = in[0];
  assign c1    = in[1];
  assign cw    = in[2];

  tura_prbs_gen u_prbs_gen (
    .clk_i  (cw),
    .rst_i  (reset),
    .word_o (word)
  );

  tura_ser32to16 u_ser32to16 (
    .clk_i      (c1),
    .rst_i      (reset),
    .word_clk_i (cw),
    .word_i     (word),
    .data_o     (data)
  );

endmodule
