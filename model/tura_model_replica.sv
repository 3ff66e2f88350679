// Replica legs of the impedance calibration and the node they put on the comparator's inp.
//
// Each leg is looked up by code in leg_pd.txt or leg_pu.txt at its calibration point, with the
// half finger where it is on. The pull-down replica works against Rref to vdd, and the pull-up
// replica against the pull-down copy. The node settles on its target with time constant
// SettleTau, in steps of Step.

module tura_model_replica #(
  parameter real SettleTau = 20e-12,
  parameter real Step      = 5e-12
) (
  input  logic [6:0] pd_code_i,
  input  logic       pd_half_i,
  input  logic [6:0] pdc_code_i,
  input  logic [6:0] pu_code_i,
  input  logic       pu_half_i,
  input  logic       pullup_i,
  output real        node_o,
  output real        reference_o
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam int NumCodes = 128;

  string folder;
  real   vdd;
  real   rref;
  real   pd_cal [NumCodes];
  real   pd_half [NumCodes];
  real   pu_cal [NumCodes];
  real   pu_half [NumCodes];

  // Parameter folder

  function automatic int open_file(string name);
    return tura_model_params_pkg::open_file("tura_model_replica", folder, name);
  endfunction

  function automatic real param(string name);
    return tura_model_params_pkg::param("tura_model_replica", folder, name);
  endfunction

  task automatic read_legs(string name, output real cal[NumCodes], output real half[NumCodes]);
    int    fd;
    int    rows;
    int    code;
    real   link;
    string line;
    fd = open_file(name);
    rows = 0;
    while ($fgets(line, fd) != 0) begin
      if ($sscanf(line, "%d %f %f %f", code, cal[rows], half[rows], link) != 4) begin
        if ($sscanf(line, " %s", line) < 1 || line.substr(0, 0) == "#") continue;
        $fatal(1, "tura_model_replica: %s: unreadable row '%s'", name, line);
      end
      if (code != rows) $fatal(1, "tura_model_replica: %s: code %0d out of order", name, code);
      rows++;
      if (rows == NumCodes) break;
    end
    $fclose(fd);
    if (rows != NumCodes) $fatal(1, "tura_model_replica: %s has %0d codes, not %0d", name, rows,
                                 NumCodes);

    // A higher code turns more fingers on, and the half finger adds to any code
    for (int c = 0; c < NumCodes; c++) begin
      assert (cal[c] > 0.0 && half[c] > 0.0 && half[c] < cal[c])
        else $fatal(1, "tura_model_replica: %s code %0d: half finger does not lower the leg", name, c);
      if (c > 0) begin
        assert (cal[c] < cal[c - 1])
          else $fatal(1, "tura_model_replica: %s: leg does not fall from code %0d to %0d", name,
                      c - 1, c);
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "tura_model_replica: no +params=FOLDER");
    vdd  = param("vdd");
    rref = param("rref");
    read_legs("leg_pd.txt", pd_cal, pd_half);
    read_legs("leg_pu.txt", pu_cal, pu_half);
  end

  // Node
  real settle;

  function automatic real target();
    real pd_leg, pdc_leg, pu_leg;
    pd_leg  = pd_half_i ? pd_half[pd_code_i] : pd_cal[pd_code_i];
    pdc_leg = pd_cal[pdc_code_i];
    pu_leg  = pu_half_i ? pu_half[pu_code_i] : pu_cal[pu_code_i];
    return pullup_i ? vdd * pdc_leg / (pu_leg + pdc_leg) : vdd * pd_leg / (pd_leg + rref);
  endfunction

  initial begin
    settle      = 1.0 - $exp(-Step / SettleTau);
    node_o      = 0.0;
    reference_o = 0.0;
    #1;
    reference_o = vdd / 2.0;
    forever begin
      #(Step * 1.0e12);
      node_o = node_o + settle * (target() - node_o);
    end
  end

  always @(pd_code_i, pd_half_i, pdc_code_i, pu_code_i, pu_half_i, pullup_i) begin
    assert (!$isunknown({pd_code_i, pd_half_i, pdc_code_i, pu_code_i, pu_half_i, pullup_i}))
      else $error("tura_model_replica: unknown code or select at %0t", $time);
  end

endmodule
