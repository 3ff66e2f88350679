// Testbench of the SAR searches against comparators with a known threshold
`timescale 1ps / 1ps

module tb_tura_zcal;

  import tura_pkg::*;

  localparam int unsigned TrimBits = 7;
  localparam int unsigned Votes    = 8;

  logic       clk = 1'b0;
  logic       rst = 1'b1;
  logic       start = 1'b0;
  search_e    search = SearchOffset;
  logic       cmp = 1'b0;
  logic       cmp_clk, done, fail_flag;
  logic [7:0] trial, result;
  int unsigned failures = 0;

  always #500 clk = !clk;

  tura_zcal #(
    .TrimBits (TrimBits),
    .Votes    (Votes)
  ) u_zcal (
    .clk_i     (clk),
    .rst_i     (rst),
    .start_i   (start),
    .abort_i   (1'b0),
    .search_i  (search),
    .cmp_i     (cmp),
    .cmp_clk_o (cmp_clk),
    .trial_o   (trial),
    .done_o    (done),
    .fail_o    (fail_flag),
    .result_o  (result)
  );

  task automatic fail(string message);
    $display("FAIL: %s", message);
    failures++;
  endtask

  // Comparator: a leg of code c with the half finger is R(c + 0.5), and the ideal code is
  // `ideal`, so the pull-down reads too weak (1) below it and the pull-up too strong (1) above.
  // The trim decision is 1 above `ideal`, except that `ones_above` of the first votes at the
  // code above and `ones_below` at the code below are forced to 1 to stand for noise.
  real ideal;
  int  ones_above, ones_below, seen_above, seen_below, evaluations;
  bit  settled_before_clock;

  always @(posedge cmp_clk) begin
    evaluations++;
    case (search)
      SearchPulldown: cmp <= real'(trial) + 0.5 < ideal;
      SearchPullup:   cmp <= real'(trial) + 0.5 > ideal;
      default: begin
        cmp <= real'(trial) > ideal;
        if (evaluations > TrimBits && real'(trial) > ideal) begin
          seen_above++;
          cmp <= seen_above <= ones_above;
        end else if (evaluations > TrimBits) begin
          seen_below++;
          cmp <= seen_below <= ones_below;
        end
      end
    endcase
  end

  // The trial code must not change while the comparator evaluates
  always @(trial) if (cmp_clk) fail($sformatf("trial changed to %0d with cmp_clk high", trial));

  task automatic run_search(search_e which, real threshold, output int code, output bit failed,
                            output int words);
    @(negedge clk);
    search      = which;
    ideal       = threshold;
    evaluations = 0;
    seen_above  = 0;
    seen_below  = 0;
    start       = 1'b1;
    @(negedge clk);
    start = 1'b0;
    words = 1;
    while (!done && words < 200) begin
      @(negedge clk);
      words++;
    end
    if (!done) fail($sformatf("search %0d did not end", which));
    code   = int'(result);
    failed = fail_flag;
  endtask

  initial begin
    int code, words, expected;
    bit failed, at_end;
    real ideals[6] = '{50.4, 50.6, 2.6, 125.4, 1.4, 126.6};

    repeat (2) @(negedge clk);
    rst = 1'b0;
    ones_above = Votes;
    ones_below = 0;

    // Leg searches store the nearest code, and fail within one code of either end
    foreach (ideals[i]) begin
      for (int leg = 0; leg < 2; leg++) begin
        expected = int'($floor(ideals[i] + 0.5));
        at_end = ideals[i] < 2.5 || ideals[i] > 125.5;
        run_search(leg == 0 ? SearchPulldown : SearchPullup, ideals[i], code, failed, words);
        if (failed != at_end || (!at_end && code != expected)) begin
          fail($sformatf("%s, ideal %.1f: code %0d, failed %0b; expected %0d, failed %0b",
                         leg == 0 ? "pull-down" : "pull-up", ideals[i], code, failed, expected,
                         at_end));
        end
        if (words != 2 * CodeBits + 1) fail($sformatf("leg search took %0d word clocks", words));
      end
    end

    // Trim search without noise: the code below the threshold
    run_search(SearchOffset, 53.5, code, failed, words);
    if (failed || code != 53) fail($sformatf("trim at 53.5: %0d, failed %0b", code, failed));
    if (words != 2 * (TrimBits + 2 * Votes) + 1) fail($sformatf("trim took %0d words", words));

    // Votes: the code above is kept when fewer than Votes of all 2 x Votes decisions are 1
    for (int above = 0; above <= Votes; above += 2) begin
      for (int below = 0; below <= 4; below += 2) begin
        ones_above = above;
        ones_below = below;
        run_search(SearchOffset, 53.5, code, failed, words);
        if (code != (above + below < Votes ? 54 : 53)) begin
          fail($sformatf("%0d ones above and %0d below: trim %0d", above, below, code));
        end
      end
    end

    // A trim at either end of its range fails
    ones_above = Votes;
    ones_below = 0;
    run_search(SearchOffset, -3.0, code, failed, words);
    if (!failed) fail($sformatf("trim below the range passed with %0d", code));
    run_search(SearchOffset, 130.0, code, failed, words);
    if (!failed) fail($sformatf("trim above the range passed with %0d", code));
    ones_above = 0;
    run_search(SearchOffset, 126.5, code, failed, words);
    if (!failed || code != 127) fail($sformatf("trim rounded to the top passed with %0d", code));
    run_search(SearchOffset, 0.5, code, failed, words);
    if (failed || code != 1) fail($sformatf("trim rounded up from 0: %0d, failed %0b", code, failed));

    if (failures == 0) begin
      $display("PASS: tb_tura_zcal");
      $finish;
    end else begin
      $fatal(1, "FAIL: tb_tura_zcal, %0d failures", failures);
    end
  end

endmodule
