// SAR searches of the phase calibration: detector comparator trim, then duty_i, duty_q and skew_q.
//
// Each search sets the detector's select, waits one word clock, and finds its 7-bit code by
// successive approximation. A decision takes two word clocks: the window is high in the first, and
// in the second the comparator clock rises at the falling edge of the word clock and the decision
// is read at its end. A decision of 1 clears the trial bit, and the last bit takes up to Votes
// decisions. A code that ends within one code of either end stops the calibration with fail_o.

module tura_phasecal import tura_pkg::*; #(
  parameter int unsigned Votes = 4
) (
  input  logic         clk_i,
  input  logic         rst_i,
  input  logic         start_i,
  input  logic         abort_i,
  input  logic         pd_cmp_i,
  output pd_select_e   pd_select_o,
  output logic         pd_window_o,
  output logic         pd_cmp_clk_o,
  output phase_codes_t codes_o,
  output logic         done_o,
  output logic         fail_o
);

  localparam int unsigned VoteBits = $clog2(Votes + 1);
  localparam logic [6:0]  CodeTop  = 7'd127;

  // Searches in the order they run
  localparam logic [1:0] SearchTrim  = 2'd0;
  localparam logic [1:0] SearchDutyI = 2'd1;
  localparam logic [1:0] SearchDutyQ = 2'd2;
  localparam logic [1:0] SearchSkewQ = 2'd3;

  typedef enum logic [1:0] {
    StepIdle,
    StepSelect,
    StepWindow,
    StepDecide
  } step_e;

  step_e               step_q;
  logic [1:0]          search_q;
  logic [2:0]          bit_q;
  logic [6:0]          kept_q;
  logic [6:0]          code_q [4];
  logic [VoteBits-1:0] ones_q, zeros_q;
  logic                decide_q;
  logic                cmp_rise_q;

  function automatic pd_select_e select_of(logic [1:0] search);
    case (search)
      SearchDutyI: return SelectDutyI;
      SearchDutyQ: return SelectDutyQ;
      SearchSkewQ: return SelectSkewQ;
      default:     return SelectRest;
    endcase
  endfunction

  // Decision on the current trial. Every bit but the last is decided by one decision; the last
  // keeps its trial bit unless more than half of Votes decisions read 1, so a tie keeps the code
  // whose measure is nearest zero.
  logic [6:0]          trial, result;
  logic                last, clear, keep;
  logic [VoteBits-1:0] needed, ones, zeros;

  assign trial  = code_q[search_q];
  assign last   = bit_q == '0;
  assign needed = last ? VoteBits'(Votes) : VoteBits'(1);
  assign ones   = ones_q + VoteBits'(pd_cmp_i);
  assign zeros  = zeros_q + VoteBits'(!pd_cmp_i);
  assign clear  = ones > (needed >> 1);
  assign keep   = zeros >= needed - (needed >> 1);
  assign result = keep ? trial : kept_q;

  always_ff @(posedge clk_i) begin
    if (rst_i || abort_i) begin
      step_q      <= StepIdle;
      search_q    <= SearchTrim;
      bit_q       <= '0;
      kept_q      <= '0;
      ones_q      <= '0;
      zeros_q     <= '0;
      decide_q    <= 1'b0;
      pd_select_o <= SelectRest;
      pd_window_o <= 1'b0;
      done_o      <= 1'b0;
      if (rst_i) begin
        fail_o <= 1'b0;
        for (int s = 0; s < 4; s++) code_q[s] <= CodeReset;
      end
    end else begin
      done_o <= 1'b0;
      case (step_q)
        StepIdle: begin
          if (start_i) begin
            search_q    <= SearchTrim;
            pd_select_o <= select_of(SearchTrim);
            fail_o      <= 1'b0;
            for (int s = 0; s < 4; s++) code_q[s] <= CodeReset;
            step_q      <= StepSelect;
          end
        end

        // One word clock on the new select, then the first trial at mid code
        StepSelect: begin
          kept_q           <= '0;
          bit_q            <= 3'd6;
          ones_q           <= '0;
          zeros_q          <= '0;
          code_q[search_q] <= CodeReset;
          pd_window_o      <= 1'b1;
          step_q           <= StepWindow;
        end

        StepWindow: begin
          pd_window_o <= 1'b0;
          decide_q    <= 1'b1;
          step_q      <= StepDecide;
        end

        StepDecide: begin
          decide_q <= 1'b0;
          if (!clear && !keep) begin
            // Another vote on the same trial
            ones_q      <= ones;
            zeros_q     <= zeros;
            pd_window_o <= 1'b1;
            step_q      <= StepWindow;
          end else begin
            ones_q  <= '0;
            zeros_q <= '0;
            if (!last) begin
              kept_q           <= result;
              bit_q            <= bit_q - 1'b1;
              code_q[search_q] <= result | (7'd1 << (bit_q - 1'b1));
              pd_window_o      <= 1'b1;
              step_q           <= StepWindow;
            end else begin
              code_q[search_q] <= result;
              if (result <= 7'd1 || result >= CodeTop - 7'd1) begin
                done_o      <= 1'b1;
                fail_o      <= 1'b1;
                pd_select_o <= SelectRest;
                step_q      <= StepIdle;
              end else if (search_q == SearchSkewQ) begin
                done_o      <= 1'b1;
                pd_select_o <= SelectRest;
                step_q      <= StepIdle;
              end else begin
                search_q    <= search_q + 1'b1;
                pd_select_o <= select_of(search_q + 1'b1);
                step_q      <= StepSelect;
              end
            end
          end
        end

        default: step_q <= StepIdle;
      endcase
    end
  end

  // Comparator clock: high from the falling edge in the middle of the decision cycle to its end.
  // The negedge flop gives the rise and decide_q the fall, so the two never change together.
  always_ff @(negedge clk_i) begin
    if (rst_i) begin
      cmp_rise_q <= 1'b0;
    end else begin
      cmp_rise_q <= decide_q;
    end
  end

  assign pd_cmp_clk_o = cmp_rise_q && decide_q;

  assign codes_o.trim   = code_q[SearchTrim];
  assign codes_o.duty_i = code_q[SearchDutyI];
  assign codes_o.duty_q = code_q[SearchDutyQ];
  assign codes_o.skew_q = code_q[SearchSkewQ];

  // Parameter checks
  if (Votes < 1 || Votes > 8) begin : gen_bad_votes
    $error("tura_phasecal: Votes must be 1 to 8");
  end

endmodule
