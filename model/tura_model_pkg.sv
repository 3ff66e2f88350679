// Parameter folder of the lane model and the helpers that read it.

package tura_model_pkg;

  timeunit 1ps;
  timeprecision 1fs;

  localparam int NumCodes    = 128;
  localparam int BlockBits   = 16;
  localparam int PointsPerUi = 64;
  localparam int MaxSamples  = 4096;

  // Tap of a mux edge, also its bit in the driver's tap state
  localparam logic [1:0] TapPre  = 2'd0;
  localparam logic [1:0] TapMain = 2'd1;
  localparam logic [1:0] TapPost = 2'd2;

  // bench receiver, differential
  localparam real Termination = 100.0;

  // Thevenin resistance that stands for a pad with no cell enabled
  localparam real OpenOhms = 1.0e12;

  typedef struct {
    real r_cal;
    real r_cal_half;
    real r_link;
  } leg_t;

  // Far-end eye of one preset (height in V, width in UI)
  typedef struct {
    int  pre;
    int  post;
    real height;
    real width;
    int  bits;
    int  errors;
  } eye_t;

  // Frames passed between the blocks, one for every launch of a half word

  // Tap edges, and the pad time and value of every main bit
  class tap_frame;
    real                  edge_time[$];
    logic [1:0]           edge_tap[$];
    logic                 edge_value[$];
    real                  main_time[BlockBits];
    logic [BlockBits-1:0] main_bits;
  endclass

  // Changes of the driver's differential Thevenin voltage and the sum of its pad resistances,
  // complete up to the horizon
  class source_frame;
    real event_time[$];
    real event_volts[$];
    real event_ohms[$];
    real horizon;
  endclass

  // Far-end samples from grid index first on
  class sample_frame;
    longint first;
    real    value[];
  endclass

  // Contents of the folder, read on first use from the folder named by +params=FOLDER. A class
  // keeps the reader out of line; Verilator would copy it into every caller otherwise.
  class parameter_folder;

    bit    loaded;
    string folder;
    real   values[string];
    leg_t  leg_pu[NumCodes];
    leg_t  leg_pd[NumCodes];
    real   step_value[$];

    // names this model reads from params.txt; each must be present
    string required[] = '{"vdd", "ui", "rref", "cell_cap", "edge_time", "delay_pre", "delay_main",
                          "delay_post", "slot_edge_0", "slot_edge_1", "slot_edge_2", "slot_edge_3",
                          "rise_skew", "latency_word", "channel_rsource", "channel_dt"};

    // Text parsing

    function bit is_digit(byte c);
      return c >= "0" && c <= "9";
    endfunction

    function bit is_number(string text);
      int i = 0;
      int digits = 0;
      int exponent_digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (i < text.len() && text[i] == ".") begin
        i++;
        while (i < text.len() && is_digit(text[i])) begin
          i++;
          digits++;
        end
      end
      if (digits == 0) return 0;
      if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
        i++;
        if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
        while (i < text.len() && is_digit(text[i])) begin
          i++;
          exponent_digits++;
        end
        if (exponent_digits == 0) return 0;
      end
      return i == text.len();
    endfunction

    // Words of one line, up to a '#'
    function void split(input string line, output string words[$]);
      string word = "";
      words.delete();
      for (int i = 0; i < line.len(); i++) begin
        byte c = line[i];
        if (c == "#") break;
        if (c == " " || c == "\t" || c == "\n" || c == "\r") begin
          if (word.len() != 0) words.push_back(word);
          word = "";
        end else begin
          word = {word, string'(c)};
        end
      end
      if (word.len() != 0) words.push_back(word);
    endfunction

    function real to_real(string text, string where);
      real value;
      if (!is_number(text)) $fatal(1, "tura_model: %s: '%s' is not a number", where, text);
      void'($sscanf(text, "%f", value));
      return value;
    endfunction

    function int open_file(string name);
      string path = {folder, "/", name};
      int fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "tura_model: cannot open %s", path);
      return fd;
    endfunction

    // Files of the folder

    function void read_params();
      int fd = open_file("params.txt");
      int number = 0;
      string line;
      string words[$];
      while ($fgets(line, fd) != 0) begin
        string where;
        number++;
        where = $sformatf("params.txt line %0d", number);
        split(line, words);
        if (words.size() == 0) continue;
        if (words.size() != 2) $fatal(1, "tura_model: %s: expected 'name value'", where);
        if (values.exists(words[0])) $fatal(1, "tura_model: %s: %s given twice", where, words[0]);
        values[words[0]] = to_real(words[1], where);
      end
      $fclose(fd);
      foreach (required[i]) begin
        if (!values.exists(required[i])) $fatal(1, "tura_model: params.txt has no %s", required[i]);
      end
    endfunction

    function void read_legs(string name, output leg_t legs[NumCodes]);
      int fd = open_file(name);
      int number = 0;
      int rows = 0;
      string line;
      string words[$];
      while ($fgets(line, fd) != 0) begin
        string where;
        number++;
        where = $sformatf("%s line %0d", name, number);
        split(line, words);
        if (words.size() == 0) continue;
        if (words.size() != 4) $fatal(1, "tura_model: %s: expected 'code r_cal r_cal_half r_link'", where);
        if (rows >= NumCodes) $fatal(1, "tura_model: %s: more than %0d codes", where, NumCodes);
        if (to_real(words[0], where) != real'(rows)) begin
          $fatal(1, "tura_model: %s: code %s out of order, expected %0d", where, words[0], rows);
        end
        legs[rows].r_cal      = to_real(words[1], where);
        legs[rows].r_cal_half = to_real(words[2], where);
        legs[rows].r_link     = to_real(words[3], where);
        if (!(legs[rows].r_cal > 0 && legs[rows].r_cal_half > 0 && legs[rows].r_link > 0)) begin
          $fatal(1, "tura_model: %s: a leg resistance is not positive", where);
        end
        rows++;
      end
      $fclose(fd);
      if (rows != NumCodes) $fatal(1, "tura_model: %s has %0d codes, expected %0d", name, rows, NumCodes);
    endfunction

    // The step must be uniform from t = 0 at channel_dt, so the model can index it directly.
    function void read_step();
      int fd = open_file("channel_step.txt");
      int number = 0;
      real dt = values["channel_dt"];
      string line;
      string words[$];
      step_value.delete();
      while ($fgets(line, fd) != 0) begin
        string where;
        real t;
        number++;
        where = $sformatf("channel_step.txt line %0d", number);
        split(line, words);
        if (words.size() == 0) continue;
        if (words.size() != 2) $fatal(1, "tura_model: %s: expected 't v'", where);
        t = to_real(words[0], where);
        if (t - step_value.size() * dt > 0.01 * dt || step_value.size() * dt - t > 0.01 * dt) begin
          $fatal(1, "tura_model: %s: t = %g is off the uniform grid of %g s from 0", where, t, dt);
        end
        step_value.push_back(to_real(words[1], where));
      end
      $fclose(fd);
      if (step_value.size() < 64) begin
        $fatal(1, "tura_model: channel_step.txt has %0d rows, too short for a step", step_value.size());
      end
    endfunction

    function void check_params();
      real ui = values["ui"];
      real slot_sum = 0;
      if (!(values["vdd"] > 0.3 && values["vdd"] < 1.5)) $fatal(1, "tura_model: vdd out of range");
      if (!(ui > 1e-12 && ui < 1e-9)) $fatal(1, "tura_model: ui out of range");
      if (!(values["channel_dt"] > 0 && values["channel_dt"] <= ui / 8)) begin
        $fatal(1, "tura_model: channel_dt must be positive and at most ui/8");
      end
      if (!(values["channel_rsource"] > 0)) $fatal(1, "tura_model: channel_rsource must be positive");
      if (!(values["cell_cap"] >= 0 && values["cell_cap"] < 1e-12)) begin
        $fatal(1, "tura_model: cell_cap out of range");
      end
      if (!(values["edge_time"] >= 0 && values["edge_time"] < ui)) begin
        $fatal(1, "tura_model: edge_time must lie between 0 and one UI");
      end
      foreach (required[i]) begin
        if (required[i].substr(0, 5) == "delay_" && !(values[required[i]] > 0 && values[required[i]] < 4 * ui)) begin
          $fatal(1, "tura_model: %s must lie between 0 and 4 UI", required[i]);
        end
      end
      for (int k = 0; k < 4; k++) begin
        real edge_error = values[$sformatf("slot_edge_%0d", k)];
        if (edge_error > ui / 4 || edge_error < -ui / 4) begin
          $fatal(1, "tura_model: slot_edge_%0d is more than a quarter UI", k);
        end
        slot_sum += edge_error;
      end
      if (slot_sum / 4 > 0.5e-12 || slot_sum / 4 < -0.5e-12) begin
        $fatal(1, "tura_model: slot_edge_0..3 have a mean of %g s, expected it removed", slot_sum / 4);
      end
      if (values["rise_skew"] > ui / 4 || values["rise_skew"] < -ui / 4) begin
        $fatal(1, "tura_model: rise_skew is more than a quarter UI");
      end
      if (!(values["latency_word"] > 0)) $fatal(1, "tura_model: latency_word must be positive");
    endfunction

    function void load();
      if (loaded) return;
      if (!$value$plusargs("params=%s", folder)) begin
        $fatal(1, "tura_model: no parameter folder, run with +params=FOLDER");
      end
      read_params();
      check_params();
      read_legs("leg_pu.txt", leg_pu);
      read_legs("leg_pd.txt", leg_pd);
      read_step();
      loaded = 1;
    endfunction

  endclass

  parameter_folder folder_data;

  function automatic real now();
    return $realtime * 1.0e-12;
  endfunction

  function automatic parameter_folder contents();
    if (folder_data == null) begin
      folder_data = new;
      folder_data.load();
    end
    return folder_data;
  endfunction

  function automatic void load();
    void'(contents());
  endfunction

  function automatic real param(string name);
    parameter_folder data = contents();
    if (!data.values.exists(name)) $fatal(1, "tura_model: params.txt has no %s", name);
    return data.values[name];
  endfunction

  function automatic real slot_edge(int slot);
    return param($sformatf("slot_edge_%0d", slot % 4));
  endfunction

  function automatic leg_t pullup_leg(int code);
    assert (code >= 0 && code < NumCodes) else $fatal(1, "tura_model: zpu code %0d out of range", code);
    return contents().leg_pu[code];
  endfunction

  function automatic leg_t pulldown_leg(int code);
    assert (code >= 0 && code < NumCodes) else $fatal(1, "tura_model: zpd code %0d out of range", code);
    return contents().leg_pd[code];
  endfunction

endpackage
