// Word source of the lane: PRBS7, PRBS15, PRBS31 or the host word, one word per word clock.
//
// The word register is also the generator state, and each PRBS word is computed from the one
// before it. Reset and every change of pattern load the first word of the new sequence, so the
// word held in reset is already part of the stream and no other word is ever sent between
// patterns. In PatternWord the host word is registered instead.

module tura_prbs_gen import tura_pkg::*; (
  input  logic        clk_i,
  input  logic        rst_i,
  input  pattern_e    pattern_i,
  input  logic [31:0] word_i,
  output logic [31:0] word_o
);

  pattern_e pattern_q;

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      pattern_q <= PatternPrbs7;
      word_o    <= SeedPrbs7;
    end else begin
      pattern_q <= pattern_i;
      if (pattern_i == PatternWord) begin
        word_o <= word_i;
      end else if (pattern_i != pattern_q) begin
        word_o <= prbs_seed(pattern_i);
      end else begin
        word_o <= prbs_next(word_o, pattern_i);
      end
    end
  end

endmodule
