// Phase monitor: one bench phase divided by Divide, as sent to the logic's clock check.
//
// The output toggles on every Divide/2-th rising edge of ck_i. While stop_i is high the phase
// is taken as stopped and the output holds.

module tura_model_monitor #(
  parameter int unsigned Divide = 32
) (
  input  logic ck_i,
  input  logic stop_i,
  output logic mon_o
);

  int unsigned count;

  initial begin
    assert (Divide >= 2 && Divide % 2 == 0)
      else $fatal(1, "tura_model_monitor: Divide must be even, not %0d", Divide);
    count = 0;
    mon_o = 1'b0;
  end

  always @(posedge ck_i) begin
    if (!stop_i) begin
      count = count + 1;
      if (count == Divide / 2) begin
        count = 0;
        mon_o = !mon_o;
      end
    end
  end

endmodule
