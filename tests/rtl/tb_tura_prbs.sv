// Testbench of the PRBS generator and checker in every pattern and at every bit alignment
`timescale 1ps / 1ps

module tb_tura_prbs;

  import tura_pkg::*;

  localparam int unsigned CounterWidth = 6;

  logic                    clk = 1'b0;
  logic                    rst = 1'b1;
  pattern_e                pattern = PatternPrbs7;
  logic [31:0]             host_word = 32'h1234_5678;
  logic [31:0]             word;
  logic [31:0]             rx_word = '0;
  logic                    rx_valid = 1'b0;
  logic                    enable = 1'b0;
  logic                    clear = 1'b0;
  logic                    locked;
  logic [CounterWidth-1:0] errors;
  int unsigned             failures = 0;

  always #500 clk = !clk;

  tura_prbs_gen u_gen (
    .clk_i     (clk),
    .rst_i     (rst),
    .pattern_i (pattern),
    .word_i    (host_word),
    .word_o    (word)
  );

  tura_prbs_check #(
    .CounterWidth (CounterWidth)
  ) u_check (
    .clk_i      (clk),
    .rst_i      (rst),
    .enable_i   (enable),
    .pattern_i  (pattern),
    .rx_word_i  (rx_word),
    .rx_valid_i (rx_valid),
    .clear_i    (clear),
    .locked_o   (locked),
    .errors_o   (errors)
  );

  task automatic fail(string message);
    $display("FAIL: %s", message);
    failures++;
  endtask

  // Reference: one bit a step of the textbook register, from all ones
  function automatic logic [31:0] reference_word(pattern_e which, inout logic [30:0] state);
    int degree = which == PatternPrbs15 ? 15 : which == PatternPrbs31 ? 31 : 7;
    int tap    = which == PatternPrbs15 ? 14 : which == PatternPrbs31 ? 28 : 6;
    logic [31:0] bits;
    for (int i = 0; i < 32; i++) begin
      bits[i] = state[tap - 1] ^ state[degree - 1];
      state   = {state[29:0], bits[i]};
    end
    return bits;
  endfunction

  // Sent bits, regrouped into received words `shift` bits later
  logic stream [$];

  task automatic send_word(int shift, logic [31:0] flip);
    @(negedge clk);
    for (int i = 0; i < 32; i++) stream.push_back(word[i]);
    if (stream.size() >= 32 + shift) begin
      for (int i = 0; i < 32; i++) rx_word[i] = stream[shift + i];
      repeat (32) void'(stream.pop_front());
      rx_word  = rx_word ^ flip;
      rx_valid = 1'b1;
    end else begin
      rx_valid = 1'b0;
    end
  endtask

  task automatic restart(pattern_e which);
    @(negedge clk);
    rst     = 1'b1;
    pattern = which;
    enable  = 1'b0;
    stream.delete();
    @(negedge clk);
    @(negedge clk);
    rst = 1'b0;
  endtask

  initial begin
    pattern_e patterns[3] = '{PatternPrbs7, PatternPrbs15, PatternPrbs31};
    logic [30:0] state;
    logic [31:0] expected;
    int          taken;

    // Generator against the reference, from the word held in reset, for each pattern
    foreach (patterns[p]) begin
      restart(PatternPrbs7);
      state = '1;
      expected = reference_word(PatternPrbs7, state);
      if (word !== expected) fail($sformatf("PRBS7 reset word %h, expected %h", word, expected));
      if (patterns[p] != PatternPrbs7) begin
        @(negedge clk);
        pattern = patterns[p];
        @(negedge clk);
        state = '1;
        expected = reference_word(patterns[p], state);
        if (word !== expected) fail($sformatf("pattern %0d first word %h, expected %h",
                                              patterns[p], word, expected));
      end
      for (int w = 0; w < 300; w++) begin
        @(negedge clk);
        expected = reference_word(patterns[p], state);
        if (word !== expected) begin
          fail($sformatf("pattern %0d word %0d: %h, expected %h", patterns[p], w, word, expected));
          break;
        end
      end
    end

    // The host word in PatternWord
    @(negedge clk);
    pattern = PatternWord;
    @(negedge clk);
    if (word !== host_word) fail($sformatf("host word %h sent as %h", host_word, word));

    // Checker: lock and exact counts at several alignments in every pattern
    foreach (patterns[p]) begin
      for (int shift = 0; shift < 32; shift += 5) begin
        restart(patterns[p]);
        @(negedge clk);
        pattern = patterns[p];
        enable = 1'b1;
        taken = 0;
        while (!locked && taken < 12) begin
          send_word(shift, '0);
          taken++;
        end
        if (!locked) fail($sformatf("pattern %0d shift %0d: no lock in 12 words", patterns[p], shift));
        clear = 1'b1;
        send_word(shift, '0);
        clear = 1'b0;
        send_word(shift, 32'h0000_0001);
        send_word(shift, '0);
        send_word(shift, 32'h8000_0000);
        send_word(shift, 32'h0101_0101);
        repeat (3) send_word(shift, '0);
        if (errors != 6 || !locked) begin
          fail($sformatf("pattern %0d shift %0d: %0d errors counted for 6, locked %0b",
                         patterns[p], shift, errors, locked));
        end
      end
    end

    // Nine errors in a word drop the lock; the count saturates
    restart(PatternPrbs15);
    enable = 1'b1;
    repeat (6) send_word(11, '0);
    send_word(11, 32'h0001_01ff);
    send_word(11, '0);
    if (locked) fail("still locked after a word with 10 errors");
    repeat (4) send_word(11, '0);
    if (!locked || errors != 10) fail($sformatf("relock: locked %0b, %0d errors", locked, errors));
    for (int w = 0; w < 8; w++) begin
      send_word(11, 32'h0000_00ff);
    end
    repeat (2) send_word(11, '0);
    if (errors != '1) fail($sformatf("count %0d after 74 errors, expected to hold at %0d", errors,
                                     (1 << CounterWidth) - 1));

    // No lock on a word that is no PRBS, on zeros (cells off), nor while disabled
    foreach (patterns[p]) begin
      restart(patterns[p]);
      enable = 1'b1;
      for (int w = 0; w < 10; w++) begin
        @(negedge clk);
        rx_word  = w < 5 ? 32'hdead_beef : '0;
        rx_valid = 1'b1;
        if (locked) fail($sformatf("pattern %0d locked on %h", patterns[p], rx_word));
      end
    end
    restart(PatternPrbs7);
    repeat (10) send_word(3, '0);
    if (locked || errors != 0) fail("checker ran while disabled");

    if (failures == 0) begin
      $display("PASS: tb_tura_prbs");
      $finish;
    end else begin
      $fatal(1, "FAIL: tb_tura_prbs, %0d failures", failures);
    end
  end

endmodule
