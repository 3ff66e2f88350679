// Testbench of the PRBS generator and the 32:16 stage, with both start-up phases of cw
`timescale 1ps / 1ps

// One generator and 32:16 stage behind a divider that starts in the given phase
module tb_phase_lane #(
  parameter logic        StartPhase = 1'b0,
  parameter int unsigned CwDelay    = 15
) (
  input logic c1,
  input logic rst
);

  logic        cw;
  logic [31:0] word;
  logic [15:0] data;

  initial cw = StartPhase;

  always @(posedge c1) begin
    #(CwDelay);
    cw = ~cw;
  end

  tura_prbs_gen u_prbs_gen (
    .clk_i     (cw),
    .rst_i     (rst),
    .pattern_i (tura_pkg::PatternPrbs7),
    .word_i    ('0),
    .word_o    (word)
  );

  tura_ser32to16 u_ser32to16 (
    .clk_i      (c1),
    .word_clk_i (cw),
    .word_i     (word),
    .data_o     (data)
  );

  int unsigned errors = 0;

  task automatic fail(string message);
    $display("FAIL: phase %0d, cw %0d ps after c1: %s", StartPhase, CwDelay, message);
    errors++;
  endtask

  // Reference generator: b[n] = b[n-6] ^ b[n-7], from all ones
  logic [6:0] history;

  function automatic logic [31:0] reference_word();
    logic [31:0] bits;
    for (int i = 0; i < 32; i++) begin
      bits[i] = history[5] ^ history[6];
      history = {history[5:0], bits[i]};
    end
    return bits;
  endfunction

  // Word monitor. The word held in reset is the first word of the reference, and the stream that
  // the 32:16 stage must send starts with it.
  logic        rst_at_word;
  logic        expected_stream [$];
  int unsigned words_checked;
  bit          word_clock_seen = 1'b0;
  bit          running = 1'b0;

  always @(posedge cw) begin
    rst_at_word <= rst;
    running <= word_clock_seen && !rst;
    word_clock_seen <= 1'b1;
  end

  // A divider that starts high falls once before its first word is launched
  always @(negedge cw) begin
    logic [31:0] expected;
    if (word_clock_seen && rst_at_word) begin
      history = 7'h7f;
      expected = reference_word();
      if (word !== expected) fail($sformatf("word %h in reset, expected %h", word, expected));
      expected_stream.delete();
      for (int i = 0; i < 32; i++) expected_stream.push_back(word[i]);
    end else if (word_clock_seen) begin
      expected = reference_word();
      if (word !== expected) fail($sformatf("word %h, expected %h", word, expected));
      for (int i = 0; i < 32; i++) expected_stream.push_back(word[i]);
      words_checked++;
    end
  end

  // Half-word monitor: data launched on c1 rising, read at the falling edge. Every half launched
  // after the word clock edge that first samples reset low is checked, and in reset every half
  // must be a half of the reset word.
  logic        observed_stream [$];
  logic        high_half [$];
  logic        cw_at_launch;
  bit          observing = 1'b0;
  int unsigned reset_halves;

  always @(posedge c1) begin
    cw_at_launch <= cw;
    observing <= running;
  end

  always @(negedge c1) begin
    if (observing) begin
      for (int i = 0; i < 16; i++) observed_stream.push_back(data[i]);
      high_half.push_back(cw_at_launch);
    end else if (rst && word_clock_seen) begin
      reset_halves++;
      if (reset_halves > 4 && data !== tura_pkg::SeedPrbs7[15:0] &&
          data !== tura_pkg::SeedPrbs7[31:16]) begin
        fail($sformatf("half word %h in reset is no half of the reset word", data));
      end
    end
  end

  task automatic start_segment();
    observed_stream.delete();
    high_half.delete();
    words_checked = 0;
    reset_halves = 0;
  endtask

  // The observed stream must be a 16-bit aligned copy of the generated one, and every half sent
  // at a c1 edge that saw the word clock high must be the high half of its word.
  task automatic check_segment(string label, int unsigned min_words);
    int offset = -1;
    int chunks = observed_stream.size() / 16;
    bit same;

    if (words_checked < min_words) fail($sformatf("%s: %0d words", label, words_checked));
    if (chunks < 64) fail($sformatf("%s: only %0d half words", label, chunks));

    for (int start = 0; start + observed_stream.size() <= expected_stream.size(); start += 16) begin
      same = 1'b1;
      for (int i = 0; i < observed_stream.size(); i++) begin
        if (observed_stream[i] !== expected_stream[start + i]) begin
          same = 1'b0;
          break;
        end
      end
      if (same) begin
        offset = start;
        break;
      end
    end
    if (offset < 0) begin
      fail($sformatf("%s: half words are no aligned copy of the words", label));
      return;
    end

    for (int j = 0; j < chunks; j++) begin
      if (high_half[j] != ((offset / 16 + j) % 2 == 1)) begin
        fail($sformatf("%s: half %0d sent in the wrong c1 cycle", label, j));
        break;
      end
    end
    $display("%s, phase %0d, cw %0d ps after c1: %0d words, %0d half words match from bit %0d",
             label, StartPhase, CwDelay, words_checked, chunks, offset);
  endtask

endmodule

module tb_tura_ser32to16;

  localparam int unsigned C1Period = 640;
  localparam int unsigned Words    = 600;

  logic c1;
  logic rst;
  int unsigned errors;

  initial c1 = 1'b0;
  always #(C1Period / 2) c1 = ~c1;

  // Both divider phases, with cw from the divider and with cw late by most of a c1 half period
  tb_phase_lane #(.StartPhase(1'b0), .CwDelay(15))  u_phase0 (.c1, .rst);
  tb_phase_lane #(.StartPhase(1'b1), .CwDelay(15))  u_phase1 (.c1, .rst);
  tb_phase_lane #(.StartPhase(1'b0), .CwDelay(280)) u_phase0_late (.c1, .rst);
  tb_phase_lane #(.StartPhase(1'b1), .CwDelay(280)) u_phase1_late (.c1, .rst);

  // Reset is released and asserted at a c1 falling edge, away from both clocks' rising edges
  task automatic run_segment(string label);
    repeat (6) @(posedge c1);
    u_phase0.start_segment();
    u_phase1.start_segment();
    u_phase0_late.start_segment();
    u_phase1_late.start_segment();
    @(negedge c1);
    rst = 1'b0;
    repeat (2 * Words) @(posedge c1);
    @(negedge c1);
    rst = 1'b1;
    u_phase0.check_segment(label, Words - 2);
    u_phase1.check_segment(label, Words - 2);
    u_phase0_late.check_segment(label, Words - 2);
    u_phase1_late.check_segment(label, Words - 2);
  endtask

  // The second segment checks a reset from a running state
  initial begin
    rst = 1'b1;
    run_segment("cold");
    run_segment("rerun");
    errors = u_phase0.errors + u_phase1.errors + u_phase0_late.errors + u_phase1_late.errors;
    if (errors == 0) begin
      $display("PASS: tb_tura_ser32to16, %0d words per segment and lane", Words);
      $finish;
    end else begin
      $fatal(1, "FAIL: tb_tura_ser32to16, %0d errors", errors);
    end
  end

endmodule
