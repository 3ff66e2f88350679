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

  typedef struct packed {
    step_e               step;
    logic [1:0]          search;
    logic [2:0]          bit_index;
    logic [6:0]          kept;
    logic [3:0][6:0]     code;
    logic [VoteBits-1:0] ones;
    logic [VoteBits-1:0] zeros;
    logic                decide;
    pd_select_e          select;
    logic                window;
    logic                done;
    logic                fail;
  } search_t;

  search_t state_q, after_zero, after_one;
  logic    cmp_rise_q;

  function automatic pd_select_e select_of(logic [1:0] search);
    case (search)
      SearchDutyI: return SelectDutyI;
      SearchDutyQ: return SelectDutyQ;
      SearchSkewQ: return SelectSkewQ;
      default:     return SelectRest;
    endcase
  endfunction

  // Icarus takes no variable index into a struct member, hence the copies and the case
  function automatic logic [3:0][6:0] with_code(logic [3:0][6:0] codes, logic [1:0] search,
                                                logic [6:0] value);
    case (search)
      2'd0:    codes[0] = value;
      2'd1:    codes[1] = value;
      2'd2:    codes[2] = value;
      default: codes[3] = value;
    endcase
    return codes;
  endfunction

  // The state after one word clock, for a decision `one` read at its end. Every bit but the last is
  // decided by one decision; the last keeps its trial bit unless more than half of Votes decisions
  // read 1, so a tie keeps the code whose measure is nearest zero.
  function automatic search_t advance(search_t now, logic one, logic start);
    search_t             next;
    logic [3:0][6:0]     codes;
    logic [6:0]          trial, result;
    logic                last, clear, keep;
    logic [VoteBits-1:0] needed, ones, zeros;

    next      = now;
    next.done = 1'b0;
    codes     = now.code;
    trial     = codes[now.search];
    last      = now.bit_index == '0;
    needed    = last ? VoteBits'(Votes) : VoteBits'(1);
    ones      = now.ones + VoteBits'(one);
    zeros     = now.zeros + VoteBits'(!one);
    clear     = ones > (needed >> 1);
    keep      = zeros >= needed - (needed >> 1);
    result    = keep ? trial : now.kept;

    case (now.step)
      StepIdle: begin
        if (start) begin
          next.search = SearchTrim;
          next.select = select_of(SearchTrim);
          next.fail   = 1'b0;
          next.code   = {4{CodeReset}};
          next.step   = StepSelect;
        end
      end

      // One word clock on the new select, then the first trial at mid code
      StepSelect: begin
        next.kept             = '0;
        next.bit_index        = 3'd6;
        next.ones             = '0;
        next.zeros            = '0;
        next.code             = with_code(now.code, now.search, CodeReset);
        next.window           = 1'b1;
        next.step             = StepWindow;
      end

      StepWindow: begin
        next.window = 1'b0;
        next.decide = 1'b1;
        next.step   = StepDecide;
      end

      StepDecide: begin
        next.decide = 1'b0;
        if (!clear && !keep) begin
          // Another vote on the same trial
          next.ones   = ones;
          next.zeros  = zeros;
          next.window = 1'b1;
          next.step   = StepWindow;
        end else begin
          next.ones  = '0;
          next.zeros = '0;
          if (!last) begin
            next.kept             = result;
            next.bit_index        = now.bit_index - 1'b1;
            next.code             = with_code(now.code, now.search,
                                              result | (7'd1 << (now.bit_index - 1'b1)));
            next.window           = 1'b1;
            next.step             = StepWindow;
          end else begin
            next.code = with_code(now.code, now.search, result);
            if (result <= 7'd1 || result >= CodeTop - 7'd1 || now.search == SearchSkewQ) begin
              next.done   = 1'b1;
              next.fail   = result <= 7'd1 || result >= CodeTop - 7'd1;
              next.select = SelectRest;
              next.step   = StepIdle;
            end else begin
              next.search = now.search + 1'b1;
              next.select = select_of(now.search + 1'b1);
              next.step   = StepSelect;
            end
          end
        end
      end

      default: next.step = StepIdle;
    endcase
    return next;
  endfunction

  // The decision arrives late in the word clock, so the state for either decision is formed ahead
  // of it and the decision only selects between the two.
  assign after_zero = advance(state_q, 1'b0, start_i);
  assign after_one  = advance(state_q, 1'b1, start_i);

  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      state_q        <= '0;
      state_q.code   <= {4{CodeReset}};
      state_q.select <= SelectRest;
    end else if (abort_i) begin
      state_q.step   <= StepIdle;
      state_q.ones   <= '0;
      state_q.zeros  <= '0;
      state_q.decide <= 1'b0;
      state_q.select <= SelectRest;
      state_q.window <= 1'b0;
      state_q.done   <= 1'b0;
    end else begin
      state_q <= pd_cmp_i ? after_one : after_zero;
    end
  end

  // Comparator clock: high from the falling edge in the middle of the decision cycle to its end.
  // The negedge flop gives the rise and the decide flag the fall, so the two never change together.
  // The flop takes no reset: it follows the decide flag, which reset clears, from the first falling
  // edge on, and a reset here would have to arrive within half a word clock.
  always_ff @(negedge clk_i) begin
    cmp_rise_q <= state_q.decide;
  end

  assign pd_cmp_clk_o = cmp_rise_q && state_q.decide;
  assign pd_select_o  = state_q.select;
  assign pd_window_o  = state_q.window;
  assign done_o       = state_q.done;
  assign fail_o       = state_q.fail;

  assign codes_o.trim   = state_q.code[SearchTrim];
  assign codes_o.duty_i = state_q.code[SearchDutyI];
  assign codes_o.duty_q = state_q.code[SearchDutyQ];
  assign codes_o.skew_q = state_q.code[SearchSkewQ];

  // Parameter checks
  if (Votes < 1 || Votes > 8) begin : gen_bad_votes
    $error("tura_phasecal: Votes must be 1 to 8");
  end

endmodule
