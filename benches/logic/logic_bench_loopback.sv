// Stand-in for the lane model in the logic bench: a serial loopback of data_o.
//
// Each half word is taken at the falling edge of c1, as the 16:8 stage takes it, and leaves
// LatencyBits later in 32-bit words on the word clock, at a bit alignment of LatencyBits mod 32.
// With every cell high impedance the far end sees no data and decides zeros. FFE, codes and the
// channel are not modelled.

module logic_bench_loopback #(
  parameter int unsigned LatencyBits = 77
) (
  input  logic        clk_half_i,
  input  logic        clk_word_i,
  input  logic [15:0] data_i,
  input  logic [31:0] mode_i,
  input  logic [6:0]  zpu_i,
  input  logic [6:0]  zpd_i,
  output logic [31:0] rx_word_o,
  output logic        rx_valid_o
);

  logic bits [$];
  logic driven;

  initial begin
    for (int i = 0; i < LatencyBits; i++) bits.push_back(1'b0);
    rx_word_o  = '0;
    rx_valid_o = 1'b0;
  end

  always_comb begin
    driven = 1'b0;
    for (int n = 0; n < 16; n++) driven |= mode_i[2 * n +: 2] == tura_pkg::ModeMain;
  end

  always @(negedge clk_half_i) begin
    for (int i = 0; i < 16; i++) bits.push_back(driven ? data_i[i] : 1'b0);
  end

  always @(posedge clk_word_i) begin
    logic [31:0] word;
    if (bits.size() >= 32) begin
      for (int i = 0; i < 32; i++) word[i] = bits.pop_front();
      rx_word_o  <= word;
      rx_valid_o <= 1'b1;
    end else begin
      rx_valid_o <= 1'b0;
    end
  end

  logic unused_codes;
  assign unused_codes = ^{zpu_i, zpd_i};

endmodule
