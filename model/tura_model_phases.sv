// Bench phases and the four phase buffers with their trims, as edge times of k0, k90, k180 and k270.
//
// Once a phase period, every line's rising and falling edge is placed at its nominal time plus the
// bench's phase errors, its own mismatch and the trims' shift at the codes in use, from
// phase_trim.txt. Each slot starts where its pair crosses, at the mean of the two edges, and the
// slot shifts (mean removed) go to the mux model on top of its characterised slot edges.

module tura_model_phases #(
  parameter real Period = 160e-12
) (
  input  logic [6:0] duty_i_i,
  input  logic [6:0] duty_q_i,
  input  logic [6:0] skew_q_i,
  output real        rise_o [4],
  output real        fall_o [4],
  output real        slot_shift_o [4],
  output real        slot_width_o [4]
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam int NumCodes = 128;

  // Lines in the order of the outputs
  localparam int K0   = 0;
  localparam int K90  = 1;
  localparam int K180 = 2;
  localparam int K270 = 3;

  // Bench errors in s, which a bench may overwrite between runs: d_i and d_q lengthen the high time
  // of k0 and k90 against their complements, q delays the Q pair, rise_fall lengthens every line's
  // high time (half on each edge), and late_line (0 to 3, or -1 for none) is delayed alone by late.
  real d_i, d_q, q, rise_fall, late;
  int  late_line;
  real mismatch_rise [4];
  real mismatch_fall [4];

  // Edge shift of each trim at each code against all three at mid code, in s
  real rise_r [NumCodes];
  real rise_f [NumCodes];
  real fall_r [NumCodes];
  real fall_f [NumCodes];
  real skew_r [NumCodes];
  real skew_f [NumCodes];

  string folder;

  // Error sets
  function automatic void set_errors(real new_d_i, real new_d_q, real new_q);
    d_i       = new_d_i;
    d_q       = new_d_q;
    q         = new_q;
    rise_fall = 0.0;
    late      = 0.0;
    late_line = -1;
    for (int l = 0; l < 4; l++) begin
      mismatch_rise[l] = 0.0;
      mismatch_fall[l] = 0.0;
    end
  endfunction

  function automatic void set_e1();
    set_errors(4e-12, -4e-12, 4e-12);
  endfunction

  // +phases=e1 (the default) or ideal, then any of +d_i_ps, +d_q_ps, +q_ps, +rise_fall_ps,
  // +late_line=0|90|180|270 with +late_ps
  task automatic read_plusargs();
    string set;
    real   value;
    int    line;
    if (!$value$plusargs("phases=%s", set)) set = "e1";
    case (set)
      "e1":    set_e1();
      "ideal": set_errors(0.0, 0.0, 0.0);
      default: $fatal(1, "tura_model_phases: +phases=%s is not e1 or ideal", set);
    endcase
    if ($value$plusargs("d_i_ps=%f", value)) d_i = value * 1e-12;
    if ($value$plusargs("d_q_ps=%f", value)) d_q = value * 1e-12;
    if ($value$plusargs("q_ps=%f", value)) q = value * 1e-12;
    if ($value$plusargs("rise_fall_ps=%f", value)) rise_fall = value * 1e-12;
    if ($value$plusargs("late_line=%d", line)) begin
      if (line % 90 != 0 || line < 0 || line > 270) begin
        $fatal(1, "tura_model_phases: +late_line=%0d is not 0, 90, 180 or 270", line);
      end
      late_line = line / 90;
    end
    if ($value$plusargs("late_ps=%f", value)) late = value * 1e-12;
  endtask

  // Trim table
  task automatic read_trims();
    int    fd, rows, number, code, fields;
    real   row [6];
    string line, first;
    fd = tura_model_params_pkg::open_file("tura_model_phases", folder, "phase_trim.txt");
    rows = 0;
    number = 0;
    while ($fgets(line, fd) != 0) begin
      number++;
      if ($sscanf(line, " %s", first) < 1 || first.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%d %f %f %f %f %f %f", code, row[0], row[1], row[2], row[3], row[4],
                       row[5]);
      if ($sscanf(line, "%d %f %f %f %f %f %f %s", code, row[0], row[1], row[2], row[3], row[4],
                  row[5], first) == 8) begin
        fields++;
      end
      if (fields != 7) begin
        $fatal(1, "tura_model_phases: phase_trim.txt line %0d: expected seven numbers, %s", number,
               "code rise_r rise_f fall_r fall_f skew_r skew_f");
      end
      if (code != rows) begin
        $fatal(1, "tura_model_phases: phase_trim.txt line %0d: code %0d out of order", number, code);
      end
      if (rows >= NumCodes) $fatal(1, "tura_model_phases: phase_trim.txt has more than %0d codes", NumCodes);
      rise_r[rows] = row[0];
      rise_f[rows] = row[1];
      fall_r[rows] = row[2];
      fall_f[rows] = row[3];
      skew_r[rows] = row[4];
      skew_f[rows] = row[5];
      rows++;
    end
    $fclose(fd);
    if (rows != NumCodes) begin
      $fatal(1, "tura_model_phases: phase_trim.txt has %0d codes, not %0d", rows, NumCodes);
    end

    // Shifts are taken against mid code, and each trim delays the edge it is named for more at a
    // higher code
    for (int c = 0; c < NumCodes; c++) begin
      foreach (row[i]) begin
        real value;
        value = i == 0 ? rise_r[c] : i == 1 ? rise_f[c] : i == 2 ? fall_r[c] : i == 3 ? fall_f[c] :
                i == 4 ? skew_r[c] : skew_f[c];
        assert (value < Period / 4 && value > -Period / 4)
          else $fatal(1, "tura_model_phases: phase_trim.txt code %0d: a shift beyond a quarter period", c);
        if (c == NumCodes / 2) begin
          assert (value < 1e-14 && value > -1e-14)
            else $fatal(1, "tura_model_phases: phase_trim.txt: mid code shifts an edge by %g s", value);
        end
      end
      if (c > 0) begin
        assert (rise_r[c] > rise_r[c - 1] && fall_f[c] > fall_f[c - 1] && skew_r[c] > skew_r[c - 1] &&
                skew_f[c] > skew_f[c - 1])
          else $fatal(1, "tura_model_phases: phase_trim.txt: a trim does not delay its edge from %s",
                      $sformatf("code %0d to %0d", c - 1, c));
      end
    end
  endtask

  // Edges and slots
  task automatic place_edges();
    real rise [4], fall [4], start [4];
    real mean;

    foreach (rise[l]) begin
      rise[l] = l * Period / 4;
      fall[l] = rise[l] + Period / 2;
    end

    // Bench errors
    fall[K0]   += d_i;
    rise[K180] += d_i;
    rise[K90]  += q;
    fall[K90]  += q + d_q;
    rise[K270] += q + d_q;
    fall[K270] += q;
    foreach (rise[l]) begin
      rise[l] += mismatch_rise[l] - rise_fall / 2;
      fall[l] += mismatch_fall[l] + rise_fall / 2;
      if (l == late_line) begin
        rise[l] += late;
        fall[l] += late;
      end
    end

    // Trims: k0 takes duty_i as its fall code, k180 as its rise code, and k90 and k270 likewise
    // duty_q, with skew_q on both
    rise[K0]   += fall_r[duty_i_i];
    fall[K0]   += fall_f[duty_i_i];
    rise[K180] += rise_r[duty_i_i];
    fall[K180] += rise_f[duty_i_i];
    rise[K90]  += fall_r[duty_q_i] + skew_r[skew_q_i];
    fall[K90]  += fall_f[duty_q_i] + skew_f[skew_q_i];
    rise[K270] += rise_r[duty_q_i] + skew_r[skew_q_i];
    fall[K270] += rise_f[duty_q_i] + skew_f[skew_q_i];

    foreach (rise[l]) begin
      assert (fall[l] > rise[l] && fall[l] - rise[l] < Period)
        else $fatal(1, "tura_model_phases: line %0d is high for %g s of a %g s period", l,
                    fall[l] - rise[l], Period);
      assert (rise[l] - l * Period / 4 < Period / 4 && rise[l] - l * Period / 4 > -Period / 4)
        else $fatal(1, "tura_model_phases: line %0d rises more than a quarter period off", l);
    end

    // Slot k starts where its pair crosses: slot 0 at k0 rising and k180 falling (a period
    // earlier), slot 1 at k90 rising and k270 falling, slot 2 at k0 falling and k180 rising, slot 3
    // at k90 falling and k270 rising
    start[0] = (rise[K0] + fall[K180] - Period) / 2;
    start[1] = (rise[K90] + fall[K270] - Period) / 2;
    start[2] = (fall[K0] + rise[K180]) / 2;
    start[3] = (fall[K90] + rise[K270]) / 2;
    mean = 0.0;
    foreach (start[k]) mean += (start[k] - k * Period / 4) / 4;
    foreach (start[k]) begin
      slot_shift_o[k] = start[k] - k * Period / 4 - mean;
      slot_width_o[k] = (k < 3 ? start[k + 1] : start[0] + Period) - start[k];
      assert (slot_width_o[k] > 0.0)
        else $fatal(1, "tura_model_phases: slot %0d has a width of %g s", k, slot_width_o[k]);
    end
    rise_o = rise;
    fall_o = fall;
  endtask

  initial begin
    if (!$value$plusargs("params=%s", folder)) $fatal(1, "tura_model_phases: no +params=FOLDER");
    read_trims();
    read_plusargs();
    place_edges();
    forever begin
      #(Period * 1.0e12);
      place_edges();
    end
  end

  always @(duty_i_i, duty_q_i, skew_q_i) begin
    assert (!$isunknown({duty_i_i, duty_q_i, skew_q_i}))
      else $fatal(1, "tura_model_phases: unknown phase code at %0t", $time);
    if (folder.len() != 0) place_edges();
  end

endmodule
