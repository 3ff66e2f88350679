// Driver of 16 SST cells as Thevenin sources: each half of a cell is one leg at r_link, pulled up
// or down by the data of the cell's tap, and the pads see the legs in parallel. Tap edges and mode
// or code changes are applied in time order up to the present, and every change of the
// differential Thevenin voltage or resistance is passed to the channel.

module tura_model_driver
  import tura_model_pkg::*;
  import tura_pkg::*;
(
  input  logic [2*NumCells-1:0] mode_i,
  input  logic [CodeBits-1:0]   zpu_i,
  input  logic [CodeBits-1:0]   zpd_i,
  input  tap_frame              frame_i,
  input  int unsigned           block_i,
  output source_frame           frame_o,
  output real                   edge_time_o,
  output int unsigned           block_o
);

  timeunit 1ps;
  timeprecision 1fs;

  typedef struct {
    real                 time_s;
    bit                  setting;   // mode and codes, else a tap edge
    logic [1:0]          tap;
    logic                value;
    logic [2*NumCells-1:0] mode;
    logic [CodeBits-1:0] zpu;
    logic [CodeBits-1:0] zpd;
  } change_t;

  change_t pending[$];

  // State at the horizon, taps indexed by TapPre, TapMain and TapPost
  logic [2:0]            taps;
  logic [2*NumCells-1:0] mode;
  logic [CodeBits-1:0]   zpu;
  logic [CodeBits-1:0]   zpd;
  real                   volts;
  real                   ohms;
  real                   horizon;

  initial begin
    block_o = 0;
    taps = '0;
    mode = '0;
    zpu = '0;
    zpd = '0;
    volts = 0;
    ohms = OpenOhms;
    horizon = 0;
    edge_time_o = param("edge_time");
  end

  function automatic void insert(change_t change);
    int at = pending.size();
    while (at > 0 && pending[at - 1].time_s > change.time_s) at--;
    pending.insert(at, change);
  endfunction

  // Presets hold 0 to 3 pre and 0 to 4 post cells with at most 6 together, and only idle
  // (every cell) is high impedance.
  function automatic void check_cells(logic [2*NumCells-1:0] modes);
    int count[4] = '{0, 0, 0, 0};
    for (int n = 0; n < NumCells; n++) count[modes[2*n +: 2]]++;
    assert (count[ModeHighZ] == 0 || count[ModeHighZ] == NumCells)
      else $fatal(1, "tura_model_driver: %0d of 16 cells high impedance", count[ModeHighZ]);
    assert (count[ModePre] <= MaxPre && count[ModePost] <= MaxPost
            && count[ModePre] + count[ModePost] <= MaxTaps)
      else $fatal(1, "tura_model_driver: preset of %0d pre and %0d post cells", count[ModePre],
                  count[ModePost]);
  endfunction

  // Differential Thevenin voltage and the sum of the two pads' Thevenin resistances
  function automatic void thevenin(output real diff_volts, output real sum_ohms);
    real vdd = param("vdd");
    real up = pullup_leg(int'(zpu)).r_link;
    real down = pulldown_leg(int'(zpd)).r_link;
    real conductance_p = 0;
    real conductance_n = 0;
    real current_p = 0;
    real current_n = 0;
    for (int n = 0; n < NumCells; n++) begin
      logic high;
      case (mode[2*n +: 2])
        ModeMain: high = taps[TapMain];
        ModePre:  high = !taps[TapPre];
        ModePost: high = !taps[TapPost];
        default:  continue;
      endcase
      if (high) begin
        conductance_p += 1.0 / up;
        current_p     += vdd / up;
        conductance_n += 1.0 / down;
      end else begin
        conductance_p += 1.0 / down;
        conductance_n += 1.0 / up;
        current_n     += vdd / up;
      end
    end
    if (conductance_p == 0) begin
      diff_volts = 0;
      sum_ohms = OpenOhms;
    end else begin
      diff_volts = current_p / conductance_p - current_n / conductance_n;
      sum_ohms = 1.0 / conductance_p + 1.0 / conductance_n;
    end
  endfunction

  // Settings reach the pad through the same select and pre-driver path as main data.
  always @(mode_i or zpu_i or zpd_i) begin
    change_t change;
    assert (!$isunknown({mode_i, zpu_i, zpd_i})) else $fatal(1, "tura_model_driver: unknown mode or code");
    change = '{time_s: now() + param("delay_main"), setting: 1, tap: 0, value: 0,
               mode: mode_i, zpu: zpu_i, zpd: zpd_i};
    assert (change.time_s > horizon) else $fatal(1, "tura_model_driver: setting arrived after the horizon");
    insert(change);
  end

  // A cell's Thevenin voltage rises rise_skew after it would fall. Pre and post cells carry
  // their taps inverted, so on those taps a falling edge is the cell's rising one.
  always @(block_i) if (block_i != 0) begin
    automatic real skew = param("rise_skew");
    automatic source_frame frame = new;
    foreach (frame_i.edge_time[i]) begin
      automatic logic rising = frame_i.edge_tap[i] == TapMain ? frame_i.edge_value[i] : !frame_i.edge_value[i];
      automatic change_t change = '{time_s: frame_i.edge_time[i] + (rising ? skew / 2 : -skew / 2),
                                    setting: 0, tap: frame_i.edge_tap[i],
                                    value: frame_i.edge_value[i], mode: '0, zpu: '0, zpd: '0};
      assert (change.time_s > horizon)
        else $fatal(1, "tura_model_driver: tap edge at %g s arrived after the horizon at %g s; latency_word is too short for the model's look-ahead",
                    change.time_s, horizon);
      insert(change);
    end

    // Apply every change up to now
    horizon = now();
    while (pending.size() != 0 && pending[0].time_s <= horizon) begin
      automatic real when = pending[0].time_s;
      real new_volts;
      real new_ohms;
      while (pending.size() != 0 && pending[0].time_s == when) begin
        automatic change_t change = pending.pop_front();
        if (change.setting) begin
          check_cells(change.mode);
          mode = change.mode;
          zpu = change.zpu;
          zpd = change.zpd;
        end else begin
          taps[change.tap] = change.value;
        end
      end
      thevenin(new_volts, new_ohms);
      if (new_volts != volts || new_ohms != ohms) begin
        frame.event_time.push_back(when);
        frame.event_volts.push_back(new_volts);
        frame.event_ohms.push_back(new_ohms);
        volts = new_volts;
        ohms = new_ohms;
      end
    end
    frame.horizon = horizon;
    frame_o = frame;
    block_o <= block_o + 1;
  end

endmodule
