// PRBS word generator for the lane's data path.
//
// The generator produces 32 bits of PRBS7 (x^7 + x^6 + 1) on every rising edge of the word
// clock. word_o[0] is the earliest bit of the word, and each word continues the sequence of the
// one before, so the word register itself holds the generator state. The polynomial is given to
// the step function as its degree and inner tap, so PRBS15 and PRBS31 fit in the same structure.

module tura_prbs_gen #(
  parameter int unsigned Degree = 7,
  parameter int unsigned Tap    = 6,
  // word held in reset, whose top Degree bits start the sequence
  parameter logic [31:0] Seed   = 32'hFFFF_FFFF
) (
  input  logic        clk_i,
  input  logic        rst_i,
  output logic [31:0] word_o
);

  // b[n] = b[n - Tap] ^ b[n - Degree], with the previous word as history
  function automatic logic [31:0] prbs_next(logic [31:0] last, int unsigned degree,
                                            int unsigned tap);
    logic [63:0] stream;
    stream = {32'b0, last};
    for (int unsigned i = 32; i < 64; i++) begin
      stream[i] = stream[i - tap] ^ stream[i - degree];
    end
    return stream[63:32];
  endfunction

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      word_o <= Seed;
    end else begin
      word_o <= prbs_next(word_o, Degree, Tap);
    end
  end

  // Parameter checks
  if (Degree < 2 || Degree > 32 || Tap == 0 || Tap >= Degree) begin : gen_bad_polynomial
    $error("tura_prbs_gen: unsupported polynomial");
  end
  if (Seed[31 -: Degree] == '0) begin : gen_bad_seed
    $error("tura_prbs_gen: the seed leaves the generator stuck at zero");
  end

endmodule
