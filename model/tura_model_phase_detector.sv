// Phase detector: pair-difference measures of the phase buffers' edges, integrated over the window.
//
// When the window closes, the measure of the select is taken from the edge times, as high times in
// s over Periods phase periods, scaled by pd_gain_i, pd_gain_q or pd_gain_s and offset by pd_offset.
// out_o holds it (outp - outn, in V) for the comparator until the next window opens. Select 3
// rests, with no integration, so out_o stays at 0 there.

module tura_model_phase_detector #(
  parameter int  Periods = 8,
  parameter real Period  = 160e-12
) (
  input  real        rise_i [4],
  input  real        fall_i [4],
  input  logic [1:0] select_i,
  input  logic       window_i,
  output real        out_o
);

  timeunit 1ps;
  timeprecision 1fs;

  // Lines in the order of the inputs
  localparam int K0   = 0;
  localparam int K90  = 1;
  localparam int K180 = 2;
  localparam int K270 = 3;

  string folder;
  real   gain [3];
  real   offset;

  function automatic real param(string name);
    return tura_model_params_pkg::param("tura_model_phase_detector", folder, name);
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "tura_model_phase_detector: no +params=FOLDER");
    gain[0] = param("pd_gain_i");
    gain[1] = param("pd_gain_q");
    gain[2] = param("pd_gain_s");
    offset  = param("pd_offset");

    // A higher code raises each measure, and a positive measure must read as 1
    foreach (gain[i]) begin
      assert (gain[i] > 0.0)
        else $fatal(1, "tura_model_phase_detector: gain %0d is %g V/s; the decisions would turn over",
                    i, gain[i]);
    end
    out_o = 0.0;
  end

  // High times in one period

  function automatic real high(int line);
    return fall_i[line] - rise_i[line];
  endfunction

  // Time that both lines are high, over one period of line a
  function automatic real overlap(int a, int b);
    real sum = 0.0;
    for (int n = -2; n <= 2; n++) begin
      real low, top;
      low = rise_i[a] > rise_i[b] + n * Period ? rise_i[a] : rise_i[b] + n * Period;
      top = fall_i[a] < fall_i[b] + n * Period ? fall_i[a] : fall_i[b] + n * Period;
      if (top > low) sum += top - low;
    end
    return sum;
  endfunction

  function automatic real high_xor(int a, int b);
    return high(a) + high(b) - 2.0 * overlap(a, b);
  endfunction

  // m_I, m_Q or m_S over one period
  function automatic real measure(logic [1:0] select);
    case (select)
      2'd0:    return high(K0) - high(K180);
      2'd1:    return high(K90) - high(K270);
      2'd2:    return high_xor(K0, K90) + high_xor(K180, K270) - high_xor(K0, K270) - high_xor(K180, K90);
      default: return 0.0;
    endcase
  endfunction

  // Window
  logic [1:0] window_select;

  always @(posedge window_i) begin
    window_select = select_i;
    out_o = 0.0;
  end

  always @(negedge window_i) begin
    assert (select_i == window_select)
      else $error("tura_model_phase_detector: select changed inside the window at %0t", $time);
    out_o = select_i == 2'd3 ? 0.0 : gain[select_i] * Periods * measure(select_i) + offset;
  end

endmodule
