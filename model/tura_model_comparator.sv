// StrongARM comparator with its offset trim, for the impedance calibration and the phase detector.
//
// On each rising edge of clk_i it decides the sign of inp - inn + offset + (trim - 2^(TrimBits-1))
// x cmp_trim_step, plus input noise of +cmp_noise=V rms (default none). The output rises
// Delay after the edge when the sum is positive and returns to 0 while the clock is low. Prefix
// names the offset in params.txt and the noise plusargs: cmp_offset, +cmp_noise and +cmp_seed for
// the calibration's comparator, pd_cmp_offset, +pd_cmp_noise and +pd_cmp_seed for the detector's.

module tura_model_comparator #(
  parameter int unsigned TrimBits = 7,
  parameter real         Delay    = 60e-12,
  parameter string       Prefix   = "cmp"
) (
  input  real                 inp_i,
  input  real                 inn_i,
  input  logic                short_i,
  input  logic [TrimBits-1:0] trim_i,
  input  logic                clk_i,
  output logic                out_o
);

  timeunit 1ps;
  timeprecision 1fs;

  string folder;
  real   offset;
  real   trim_step;
  real   noise;
  int    noise_state;

  function automatic real param(string name);
    return tura_model_params_pkg::param("tura_model_comparator", folder, name);
  endfunction

  initial begin
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "tura_model_comparator: no +params=FOLDER");
    offset    = param({Prefix, "_offset"});
    trim_step = param("cmp_trim_step");
    if (param("cmp_trim_bits") != real'(TrimBits)) begin
      $fatal(1, "tura_model_comparator: cmp_trim_bits is %0g, the logic has %0d",
             param("cmp_trim_bits"), TrimBits);
    end
    // A higher trim code must move the decision towards 1
    assert (trim_step > 0.0 && trim_step <= 1e-3)
      else $fatal(1, "tura_model_comparator: cmp_trim_step %g V is not 0 to 1 mV", trim_step);
    if (!$value$plusargs({Prefix, "_noise=%f"}, noise)) noise = 0.0;
    if (!$value$plusargs({Prefix, "_seed=%d"}, noise_state)) noise_state = 1;
  end

  // Gaussian noise from a fixed-seed generator (Park-Miller, Box-Muller)
  function automatic real uniform();
    noise_state = int'((longint'(noise_state) * 48271) % 2147483647);
    return (real'(noise_state) + 0.5) / 2147483647.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Decision
  real sum;

  always @(posedge clk_i) begin
    assert (!$isunknown({short_i, trim_i}))
      else $error("tura_model_comparator: unknown short or trim at %0t", $time);
    sum = (short_i ? 0.0 : inp_i - inn_i) + offset
          + (real'(trim_i) - real'(1 << (TrimBits - 1))) * trim_step;
    if (noise > 0.0) sum += noise * gaussian();
    #(Delay * 1.0e12);
    if (clk_i) out_o = sum > 0.0;
  end

  always @(negedge clk_i) out_o = 1'b0;

  initial out_o = 1'b0;

endmodule
