// PRBS checker for received words of any bit alignment.
//
// Unlocked, each word is checked against the recurrence with the received bits themselves, which
// works at any alignment of rx_word_i to the sent words. After LockWords clean words in a row the
// last one seeds a local generator, and every bit that differs from it counts as one error
// (saturating). A word with more than LoseErrors errors drops the lock and the search restarts.

module tura_prbs_check import tura_pkg::*; #(
  parameter int unsigned LockWords    = 2,
  parameter int unsigned LoseErrors   = 8,
  parameter int unsigned CounterWidth = 16
) (
  input  logic                    clk_i,
  input  logic                    rst_i,
  input  logic                    enable_i,
  input  pattern_e                pattern_i,
  input  logic [31:0]             rx_word_i,
  input  logic                    rx_valid_i,
  input  logic                    clear_i,
  output logic                    locked_o,
  output logic [CounterWidth-1:0] errors_o
);

  localparam int unsigned CleanBits = $clog2(LockWords + 1);

  logic [31:0]          last_q;
  logic [31:0]          expected_q;
  logic [CleanBits-1:0] clean_q;
  pattern_e             pattern_q;

  logic        checking;
  logic [31:0] self_flags;
  logic [31:0] next_expected;
  logic [5:0]  word_errors;
  logic [CounterWidth:0] sum;

  assign checking      = enable_i && pattern_i != PatternWord && pattern_i == pattern_q;
  assign self_flags    = prbs_mismatch(last_q, rx_word_i, pattern_i);
  assign next_expected = prbs_next(expected_q, pattern_i);
  assign word_errors   = 6'($countones(next_expected ^ rx_word_i));
  assign sum           = (CounterWidth + 1)'(errors_o) + (CounterWidth + 1)'(word_errors);

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      last_q     <= '0;
      expected_q <= '0;
      clean_q    <= '0;
      pattern_q  <= PatternPrbs7;
      locked_o   <= 1'b0;
    end else begin
      pattern_q <= pattern_i;
      if (!checking) begin
        clean_q  <= '0;
        locked_o <= 1'b0;
      end

      if (rx_valid_i) begin
        last_q <= rx_word_i;

        // Search. A word of zeros obeys every recurrence but is no PRBS word, and it is what
        // the far end sees while the cells are off, so it never counts as clean.
        if (checking && !locked_o) begin
          if (self_flags != '0 || rx_word_i == '0) begin
            clean_q <= '0;
          end else if (clean_q == CleanBits'(LockWords - 1)) begin
            locked_o   <= 1'b1;
            expected_q <= rx_word_i;
          end else begin
            clean_q <= clean_q + 1'b1;
          end
        end

        // Compare with the local generator
        if (checking && locked_o) begin
          expected_q <= next_expected;
          if (word_errors > 6'(LoseErrors)) begin
            locked_o <= 1'b0;
            clean_q  <= '0;
          end
        end
      end
    end
  end

  // Error count, saturating
  always_ff @(posedge clk_i) begin
    if (rst_i || clear_i) begin
      errors_o <= '0;
    end else if (rx_valid_i && checking && locked_o) begin
      errors_o <= sum[CounterWidth] ? '1 : sum[CounterWidth-1:0];
    end
  end

endmodule
