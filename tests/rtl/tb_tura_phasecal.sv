// Testbench of the phase searches against a detector with known zero crossings
`timescale 1ps / 1ps

module tb_tura_phasecal;

  import tura_pkg::*;

  localparam int unsigned Votes = 4;

  logic         clk = 1'b0;
  logic         rst = 1'b1;
  logic         start = 1'b0;
  logic         abort = 1'b0;
  logic         pd_cmp = 1'b0;
  pd_select_e   select;
  logic         window, cmp_clk, done, fail_flag;
  phase_codes_t codes;
  int unsigned  failures = 0;

  always #500 clk = !clk;

  tura_phasecal #(
    .Votes (Votes)
  ) u_phasecal (
    .clk_i        (clk),
    .rst_i        (rst),
    .start_i      (start),
    .abort_i      (abort),
    .pd_cmp_i     (pd_cmp),
    .pd_select_o  (select),
    .pd_window_o  (window),
    .pd_cmp_clk_o (cmp_clk),
    .codes_o      (codes),
    .done_o       (done),
    .fail_o       (fail_flag)
  );

  task automatic fail(string message);
    $display("FAIL: %s", message);
    failures++;
  endtask

  // Detector: the measure of each select is code - zero[select], so a decision is 1 above the
  // zero crossing. At select 3 the code is the comparator trim. Arrays are indexed by select. The first `flips` decisions at
  // each search's last trial are turned over, to stand for noise.
  real zero [4];
  int  flips;
  int  flipped [4];
  int  decisions;
  int  last_trial [4];

  function automatic int code_of(pd_select_e which);
    case (which)
      SelectDutyI: return int'(codes.duty_i);
      SelectDutyQ: return int'(codes.duty_q);
      SelectSkewQ: return int'(codes.skew_q);
      default:     return int'(codes.trim);
    endcase
  endfunction

  // The window measures the code it started with, and the decision follows at the comparator clock
  int window_code;
  pd_select_e window_select;

  always @(posedge window) begin
    window_code   = code_of(select);
    window_select = select;
  end

  always @(posedge cmp_clk) begin
    bit decision;
    decisions++;
    if (window) fail("comparator clock rose with the window high");
    if (clk) fail("comparator clock rose while the word clock was high");
    if (select != window_select || code_of(select) != window_code) begin
      fail("select or code moved between the window and the decision");
    end
    decision = real'(window_code) > zero[window_select];
    if (window_code == last_trial[window_select] && flipped[window_select] < flips) begin
      flipped[window_select]++;
      decision = !decision;
    end
    pd_cmp <= decision;
  end

  always @(negedge cmp_clk) begin
    if (!clk) fail("comparator clock fell while the word clock was low");
    pd_cmp <= 1'b0;
  end

  // Select changes only with the window low and at least one word clock before the next window
  realtime select_changed = 0;

  always @(select) begin
    if (window) fail("select changed with the window high");
    select_changed = $realtime;
  end

  always @(posedge window) begin
    if ($realtime - select_changed < 1000) fail("window rose less than a word clock after the select");
  end

  // Window high for exactly one word clock
  realtime window_rose = 0;

  always @(posedge window) window_rose = $realtime;

  always @(negedge window) begin
    if ($realtime - window_rose != 1000) fail($sformatf("window high for %0t", $realtime - window_rose));
  end

  task automatic run(output int words);
    @(negedge clk);
    decisions = 0;
    flipped   = '{0, 0, 0, 0};
    start     = 1'b1;
    @(negedge clk);
    start = 1'b0;
    words = 1;
    while (!done && words < 400) begin
      @(negedge clk);
      words++;
    end
    if (!done) fail("the calibration did not end");
  endtask

  function automatic string codes_text();
    return $sformatf("trim %0d, duty_i %0d, duty_q %0d, skew_q %0d", codes.trim, codes.duty_i,
                     codes.duty_q, codes.skew_q);
  endfunction

  function automatic bit codes_are(int trim, int duty_i, int duty_q, int skew_q);
    return int'(codes.trim) == trim && int'(codes.duty_i) == duty_i &&
           int'(codes.duty_q) == duty_q && int'(codes.skew_q) == skew_q;
  endfunction

  initial begin
    int words, expected_words;

    repeat (2) @(negedge clk);
    rst = 1'b0;
    @(negedge clk);
    if (select != SelectRest || window || cmp_clk || !codes_are(64, 64, 64, 64)) begin
      fail($sformatf("after reset: select %0d, window %0b, clock %0b, %s", select, window, cmp_clk,
                     codes_text()));
    end

    // Each code ends on the largest code below its zero crossing. A search takes one word clock
    // for the select, two a decision, six decisions and then two votes when the last trial reads
    // 0 or three when it reads 1.
    zero  = '{40.5, 87.3, 20.9, 63.7};
    flips = 0;
    run(words);
    if (fail_flag || !codes_are(63, 40, 87, 20)) fail($sformatf("noiseless: %s", codes_text()));
    if (select != SelectRest) fail("the detector does not rest after the searches");
    expected_words = 4 * (1 + 2 * 6) + 2 * (3 + 2 + 3 + 2) + 1;
    if (words != expected_words) fail($sformatf("noiseless: %0d word clocks, expected %0d", words,
                                                expected_words));
    if (decisions != 4 * 6 + 3 + 2 + 3 + 2) fail($sformatf("%0d decisions", decisions));
    $display("phase searches: %0d word clocks without noise", words);

    // Votes on the last trial: one flipped decision still keeps the majority, and a trial whose
    // votes tie keeps its bit
    last_trial = '{41, 87, 21, 63};
    flips = 1;
    run(words);
    if (fail_flag || !codes_are(63, 40, 87, 20)) fail($sformatf("one flip: %s", codes_text()));
    zero  = '{40.5, 88.5, 20.9, 64.5};
    last_trial = '{41, 89, 21, 65};
    flips = 2;
    run(words);
    if (fail_flag || !codes_are(65, 41, 89, 21)) fail($sformatf("tied votes: %s", codes_text()));
    if (words > 4 * (1 + 2 * 6 + 2 * Votes) + 1) fail($sformatf("tied votes took %0d word clocks", words));

    // A code within one of either end fails and stops the calibration
    flips = 0;
    zero  = '{1.5, 87.3, 20.9, 40.5};
    run(words);
    if (!fail_flag || codes.duty_i != 7'd1 || codes.duty_q != 7'd64) begin
      fail($sformatf("duty_i at 1: failed %0b, %s", fail_flag, codes_text()));
    end
    zero  = '{40.5, 87.3, 126.2, 63.7};
    run(words);
    if (!fail_flag || codes.skew_q != 7'd126) fail($sformatf("skew_q at 126: %s", codes_text()));
    zero  = '{40.5, 87.3, 20.9, -5.0};
    run(words);
    if (!fail_flag || codes.trim != 7'd0 || codes.duty_i != 7'd64) begin
      fail($sformatf("trim at 0: %s", codes_text()));
    end
    zero  = '{2.5, 125.5, 20.9, 63.7};
    run(words);
    if (fail_flag || !codes_are(63, 2, 125, 20)) fail($sformatf("codes 2 and 125: %s", codes_text()));

    // Abort in the middle of a search
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (30) @(negedge clk);
    abort = 1'b1;
    @(negedge clk);
    abort = 1'b0;
    repeat (2) @(negedge clk);
    if (window || cmp_clk || select != SelectRest) fail("abort left the detector lines running");
    repeat (100) @(negedge clk);
    if (done) fail("done after an abort");

    if (failures == 0) begin
      $display("PASS: tb_tura_phasecal");
      $finish;
    end else begin
      $fatal(1, "FAIL: tb_tura_phasecal, %0d failures", failures);
    end
  end

endmodule
