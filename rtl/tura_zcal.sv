// SAR searches of the impedance calibration: comparator offset trim, pull-down and pull-up leg.
//
// A trial applies its code for one word clock, so the replica and comparator settle, then holds
// cmp_clk_o high for one word clock and reads the decision at its end. A leg search runs with the
// half finger on, keeps the largest code that is still too weak and returns that code plus one,
// which is the nearest code. The trim search adds Votes decisions at each of the two codes around
// its threshold and keeps the code whose decisions lie nearer an even split.

module tura_zcal import tura_pkg::*; #(
  parameter int unsigned TrimBits = 7,
  parameter int unsigned Votes    = 8
) (
  input  logic       clk_i,
  input  logic       rst_i,
  input  logic       start_i,
  input  logic       abort_i,
  input  search_e    search_i,
  input  logic       cmp_i,
  output logic       cmp_clk_o,
  output logic [7:0] trial_o,
  output logic       done_o,
  output logic       fail_o,
  output logic [7:0] result_o
);

  localparam logic [7:0] TrimTop = 8'((1 << TrimBits) - 1);
  localparam logic [7:0] CodeTop = 8'((1 << CodeBits) - 1);
  localparam int unsigned VoteBits = $clog2(2 * Votes + 1);

  typedef enum logic [1:0] {
    PhaseIdle,
    PhaseApply,
    PhaseEvaluate
  } phase_e;

  phase_e               phase_q;
  search_e              search_q;
  logic                 voting_q;
  logic [7:0]           code_q;
  logic [2:0]           bit_q;
  logic [VoteBits-1:0]  votes_q;
  logic [VoteBits-1:0]  ones_q;

  logic       keep;
  logic [7:0] kept;
  logic [7:0] top;
  logic [VoteBits-1:0] ones_total;
  logic [7:0] rounded;

  // A decision of 1 means: trim above the threshold, pull-down too weak, pull-up too strong.
  // The search keeps a trial bit while the trim is still below, or the leg still too weak.
  assign keep       = search_q == SearchPulldown ? cmp_i : !cmp_i;
  assign kept       = keep ? trial_o : code_q;
  assign top        = search_q == SearchOffset ? TrimTop : CodeTop;
  assign ones_total = ones_q + VoteBits'(cmp_i);
  assign rounded    = ones_total < VoteBits'(Votes) ? code_q + 8'd1 : code_q;

  always_ff @(posedge clk_i) begin
    if (rst_i || abort_i) begin
      phase_q   <= PhaseIdle;
      search_q  <= SearchOffset;
      voting_q  <= 1'b0;
      code_q    <= '0;
      bit_q     <= '0;
      votes_q   <= '0;
      ones_q    <= '0;
      trial_o   <= '0;
      cmp_clk_o <= 1'b0;
      done_o    <= 1'b0;
      fail_o    <= 1'b0;
      result_o  <= '0;
    end else begin
      done_o <= 1'b0;
      case (phase_q)
        PhaseIdle: begin
          if (start_i) begin
            search_q <= search_i;
            voting_q <= 1'b0;
            code_q   <= '0;
            bit_q    <= 3'(search_i == SearchOffset ? TrimBits - 1 : CodeBits - 1);
            trial_o  <= 8'(1) << (search_i == SearchOffset ? TrimBits - 1 : CodeBits - 1);
            fail_o   <= 1'b0;
            phase_q  <= PhaseApply;
          end
        end

        PhaseApply: begin
          cmp_clk_o <= 1'b1;
          phase_q   <= PhaseEvaluate;
        end

        PhaseEvaluate: begin
          cmp_clk_o <= 1'b0;
          phase_q   <= PhaseApply;

          if (!voting_q) begin
            // Successive approximation
            code_q <= kept;
            if (bit_q != '0) begin
              bit_q   <= bit_q - 1'b1;
              trial_o <= kept | (8'(1) << (bit_q - 1'b1));
            end else if (search_q != SearchOffset) begin
              phase_q  <= PhaseIdle;
              done_o   <= 1'b1;
              fail_o   <= kept <= 8'd1 || kept >= top - 8'd1;
              result_o <= kept + 8'd1;
            end else if (kept == top) begin
              phase_q  <= PhaseIdle;
              done_o   <= 1'b1;
              fail_o   <= 1'b1;
              result_o <= kept;
            end else begin
              voting_q <= 1'b1;
              votes_q  <= '0;
              ones_q   <= '0;
              trial_o  <= kept + 8'd1;
            end
          end else begin
            // Rounding votes, alternating between the code above the threshold and the one below
            ones_q  <= ones_total;
            votes_q <= votes_q + 1'b1;
            trial_o <= votes_q[0] ? code_q + 8'd1 : code_q;
            if (votes_q == VoteBits'(2 * Votes - 1)) begin
              phase_q  <= PhaseIdle;
              done_o   <= 1'b1;
              fail_o   <= rounded == '0 || rounded == top;
              result_o <= rounded;
            end
          end
        end

        default: phase_q <= PhaseIdle;
      endcase
    end
  end

endmodule
