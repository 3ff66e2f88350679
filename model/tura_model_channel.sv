// Pads, package channel and bench termination as the characterised far-end step response. The
// driver's changes are superposed as ramped steps on a grid of UI/64, and samples are handed on
// once no later change can reach them.

module tura_model_channel
  import tura_model_pkg::*;
(
  input  source_frame frame_i,
  input  real         edge_time_i,
  input  int unsigned block_i,
  output sample_frame frame_o,
  output real         grid_o,
  output real         cursor_o,
  output int unsigned block_o
);

  timeunit 1ps;
  timeprecision 1fs;

  // Fixed arrays, which Verilator indexes much faster than dynamic ones
  localparam int MaxResponse = 32768;
  localparam int RingSize = 65536;

  // Ramp response r(t) of the far end to a 1 V differential Thevenin edge centred on t = 0,
  // behind channel_rsource; response[j] is r((first_point + j) * grid).
  real    response[MaxResponse];
  int     points;
  int     first_point;
  real    settled;
  real    grid;
  real    load_ohms;
  real    source_ohms;

  // Step as read, and its running integral
  real    step[];
  real    step_sums[];

  // Far-end samples not yet handed on, by grid index modulo the ring length
  real    pending[RingSize];
  real    level_change[RingSize];
  longint ring_mask;
  longint done;
  real    level;
  real    source;
  bit     ready;

  initial begin
    block_o = 0;
    ready = 0;
  end

  // Integral of the step from 0 to t, with the step linear between samples, zero before t = 0
  // and held at its last value after the end.
  function automatic real step_integral(real t, real dt);
    int last = step.size() - 1;
    int i;
    real offset;
    if (t <= 0) return 0;
    if (t >= last * dt) return step_sums[last] + step[last] * (t - last * dt);
    i = int'($floor(t / dt));
    offset = t - i * dt;
    return step_sums[i] + step[i] * offset + (step[i + 1] - step[i]) * offset * offset / (2 * dt);
  endfunction

  function automatic real step_at(real t, real dt);
    int last = step.size() - 1;
    int i;
    real offset;
    if (t <= 0) return 0;
    if (t >= last * dt) return step[last];
    i = int'($floor(t / dt));
    offset = t / dt - i;
    return step[i] * (1 - offset) + step[i + 1] * offset;
  endfunction

  function automatic real pulse_at(int j);
    return response[j] - (j >= PointsPerUi ? response[j - PointsPerUi] : 0);
  endfunction

  function automatic void build(real ramp);
    real dt = param("channel_dt");
    int last = contents().step_value.size() - 1;
    int onset = 0;
    real peak = 0;
    real tail = 0;
    int top = 0;
    int top_first;
    int top_last;

    step = new[last + 1];
    foreach (step[i]) step[i] = contents().step_value[i];
    grid = param("ui") / PointsPerUi;
    source_ohms = param("channel_rsource");
    settled = step[last];

    // Checks on the step: causal, settled at its end, and no larger than a divider into the
    // termination alone allows
    assert ((step[0] < 0 ? -step[0] : step[0]) <= 1e-3 * settled)
      else $fatal(1, "tura_model_channel: the far end responds at t = 0, so the step is not causal");
    for (int i = last - last / 10; i <= last; i++) begin
      real off = step[i] - settled;
      if (off < 0) off = -off;
      if (off > tail) tail = off;
    end
    assert (tail <= 0.01 * settled)
      else $fatal(1, "tura_model_channel: the step still moves by %g in its last tenth, so it is cut short", tail);
    load_ohms = Termination / settled - 2 * source_ohms;
    assert (settled > 0 && load_ohms >= 0.98 * Termination)
      else $fatal(1, "tura_model_channel: the step settles at %g, not between 0 and the divider into %g ohm behind channel_rsource",
                  settled, Termination);

    // Onset: the response is taken as zero until it first passes 1e-4 of its final value.
    while (onset < last && (step[onset] < 0 ? -step[onset] : step[onset]) <= 1e-4 * settled) onset++;
    for (int i = 0; i < onset; i++) step[i] = 0;
    if (onset > 0) onset--;

    step_sums = new[last + 1];
    step_sums[0] = 0;
    for (int i = 1; i <= last; i++) step_sums[i] = step_sums[i - 1] + (step[i - 1] + step[i]) * dt / 2;

    first_point = int'($floor((onset * dt - ramp / 2) / grid)) - 1;
    points = int'($ceil((last * dt + ramp / 2) / grid)) - first_point + 2;
    assert (points <= MaxResponse)
      else $fatal(1, "tura_model_channel: channel_step.txt spans %0d UI, more than the model holds", points / PointsPerUi);
    for (int j = 0; j < points; j++) begin
      real t = (first_point + j) * grid;
      if (ramp < dt / 100) response[j] = step_at(t, dt);
      else response[j] = (step_integral(t + ramp / 2, dt) - step_integral(t - ramp / 2, dt)) / ramp;
    end
    response[0] = 0;
    response[points - 1] = settled;

    // Cursor: peak of the response to one UI of data, from the bit's leading edge. A flat top
    // (a lossless channel) gives the middle of the top.
    for (int j = 0; j < points; j++) begin
      if (pulse_at(j) > peak) begin
        peak = pulse_at(j);
        top = j;
      end
    end
    top_first = top;
    top_last = top;
    while (top_first > 0 && pulse_at(top_first - 1) >= 0.999 * peak) top_first--;
    while (top_last < points - 1 && pulse_at(top_last + 1) >= 0.999 * peak) top_last++;
    cursor_o = (first_point + (top_first + top_last) / 2.0) * grid;

    foreach (pending[i]) begin
      pending[i] = 0;
      level_change[i] = 0;
    end
    ring_mask = RingSize - 1;
    done = 0;
    level = 0;
    source = 0;
    grid_o = grid;
    ready = 1;
  endfunction

  // The table was taken behind channel_rsource on each pad. A driver with other Thevenin
  // resistances is the same source scaled by the resistive divider into the channel's DC load,
  // which holds within the pad's RC corner; the shift of that corner itself is neglected.
  function automatic real equivalent_source(real volts, real sum_ohms);
    return volts * (load_ohms + 2 * source_ohms) / (load_ohms + sum_ohms);
  endfunction

  // Superpose one ramped step of size change centred on time when. Sample start takes
  // response[0], which is zero, so the first sample touched is start + 1.
  function automatic void superpose(real when, real change);
    real    position = when / grid;
    longint whole = longint'($floor(position));
    real    fraction = position - whole;
    longint start = whole + first_point;
    longint settle = start + points;
    assert (start + 1 >= done)
      else $fatal(1, "tura_model_channel: change at %g s reaches samples already handed on", when);
    assert (settle < done + RingSize) else $fatal(1, "tura_model_channel: change at %g s is too far ahead", when);
    for (int a = 1; a < points; a++) begin
      pending[(start + a) & ring_mask] += change * (response[a - 1] * fraction + response[a] * (1 - fraction));
    end
    level_change[settle & ring_mask] += change;
  endfunction

  always @(block_i) if (block_i != 0) begin
    automatic sample_frame frame = new;
    longint final_point;
    if (!ready) build(edge_time_i);

    foreach (frame_i.event_time[i]) begin
      automatic real next = equivalent_source(frame_i.event_volts[i], frame_i.event_ohms[i]);
      superpose(frame_i.event_time[i], next - source);
      source = next;
    end

    // A change after the horizon reaches no sample before horizon + first_point grid steps.
    final_point = longint'($floor(frame_i.horizon / grid)) + first_point;
    frame.first = done;
    frame.value = new[final_point < done ? 0 : final_point - done + 1 > MaxSamples ? MaxSamples : final_point - done + 1];
    foreach (frame.value[i]) begin
      automatic longint slot = done & ring_mask;
      level += level_change[slot];
      frame.value[i] = pending[slot] + level * settled;
      pending[slot] = 0;
      level_change[slot] = 0;
      done++;
    end
    frame_o = frame;
    block_o <= block_o + 1;
  end

endmodule
