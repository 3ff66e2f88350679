// Clock check on the three phase monitors.
//
// Each monitor is its phase divided by 32, asynchronous to the word clock. It is synchronised,
// and its toggles are counted over a window of window_i word clocks, about one toggle every two
// word clocks when the phase runs. A phase with fewer than a quarter of the window in toggles is
// reported as missing.

module tura_clock_check #(
  parameter int unsigned Phases = 3
) (
  input  logic              clk_i,
  input  logic              rst_i,
  input  logic [Phases-1:0] monitor_i,
  input  logic              start_i,
  input  logic [7:0]        window_i,
  output logic              done_o,
  output logic [Phases-1:0] missing_o
);

  // Shortest window taken, so that the threshold stays above zero
  localparam logic [7:0] MinWindow = 8'd8;

  logic [Phases-1:0] sync1_q, sync2_q, last_q;
  logic              busy_q;
  logic [7:0]        remaining_q;
  logic [7:0]        window_q;
  logic [7:0]        toggles_q [Phases];

  // Synchroniser
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      sync1_q <= '0;
      sync2_q <= '0;
      last_q  <= '0;
    end else begin
      sync1_q <= monitor_i;
      sync2_q <= sync1_q;
      last_q  <= sync2_q;
    end
  end

  // Window and counts
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      busy_q      <= 1'b0;
      done_o      <= 1'b0;
      missing_o   <= '0;
      remaining_q <= '0;
      window_q    <= '0;
      for (int p = 0; p < Phases; p++) toggles_q[p] <= '0;
    end else begin
      done_o <= 1'b0;
      if (start_i) begin
        busy_q      <= 1'b1;
        window_q    <= window_i < MinWindow ? MinWindow : window_i;
        remaining_q <= window_i < MinWindow ? MinWindow : window_i;
        for (int p = 0; p < Phases; p++) toggles_q[p] <= '0;
      end else if (busy_q) begin
        for (int p = 0; p < Phases; p++) begin
          if (sync2_q[p] != last_q[p] && toggles_q[p] != '1) toggles_q[p] <= toggles_q[p] + 1'b1;
        end
        remaining_q <= remaining_q - 1'b1;
        if (remaining_q == 8'd1) begin
          busy_q <= 1'b0;
          done_o <= 1'b1;
        end
      end
      if (busy_q && remaining_q == 8'd1) begin
        for (int p = 0; p < Phases; p++) begin
          missing_o[p] <= toggles_q[p] < (window_q >> 2);
        end
      end
    end
  end

endmodule
