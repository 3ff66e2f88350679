// 32:16 serializer between the word clock domain and the latch tree.
//
// Every rising edge of c1 launches one half word on data_o, the low half first. The word clock
// is sampled as data on c1 and reads high in the c1 cycle after a new word, where the word is
// copied into a holding register and the high half of the previous word goes out. The next edge
// sends the low half of the held word, so either start-up phase of the divider that makes the
// word clock shifts the stream by whole words.

module tura_ser32to16 (
  input  logic        clk_i,
  input  logic        word_clk_i,
  input  logic [31:0] word_i,
  output logic [15:0] data_o
);

  logic        word_phase_q;
  logic [31:0] word_q;

  // The word clock changes a divider delay after a c1 rising edge, so it is sampled on the
  // falling edge, half a period away from any change.
  always_ff @(negedge clk_i) begin
    word_phase_q <= word_clk_i;
  end

  // No reset here. The generator holds its first word through reset and this stage passes it on
  // like any other, so a reset value of its own would be the only word outside the sequence.
  always_ff @(posedge clk_i) begin
    if (word_phase_q) begin
      word_q <= word_i;
      data_o <= word_q[31:16];
    end else begin
      data_o <= word_q[15:0];
    end
  end

endmodule
