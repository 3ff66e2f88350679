// Bench receiver at the far end: decides every bit at the eye centre and hands the decisions to
// the checker a word at a time. On request it folds a window of the far-end waveform on the exact
// UI as the transistor lane's eye measurement does, and moves its decision phase to that eye's
// centre. Until then it decides at the peak of the channel's pulse response.

module tura_model_receiver
  import tura_model_pkg::*;
(
  input  logic                 clk_word_i,
  input  sample_frame          samples_i,
  input  real                  grid_i,
  input  real                  cursor_i,
  input  int unsigned          block_i,
  input  tap_frame             sent_i,
  input  int unsigned          sent_block_i,
  input  logic                 eye_start_i,
  input  int                   eye_bits_i,
  output logic [31:0]          rx_word_o,
  output logic                 rx_valid_o,
  output logic                 eye_done_o,
  output real                  eye_height_o,
  output real                  eye_width_o,
  output real                  eye_centre_o,
  output int                   eye_bits_o,
  output int                   eye_errors_o
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam int Columns  = 2 * PointsPerUi + 1;
  localparam int Middle   = PointsPerUi;
  localparam int RingSize = 16384;
  localparam int SentKept = 1 << 17;
  localparam int MaxEyeBits = 40000;
  localparam int MaxWindow = (MaxEyeBits + 2) * PointsPerUi + 1;

  // Far-end samples by grid index
  real    samples[];
  real    ring[RingSize];
  longint received;

  // Sent main bits; bit g left the pad at sent_start + g UI, less its slot error
  logic   sent[$];
  longint sent_dropped;
  real    sent_start;

  // Decisions: bit k is sampled at (k + phase) UI
  real    phase;
  longint next_bit;
  bit     phase_set;
  logic   rx_bits[$];
  real    rx_times[$];

  // Eye window, from a UI boundary, (bits + 2) UI long; a fixed array because Verilator indexes
  // those much faster than dynamic ones
  bit     collecting;
  longint window_first;
  int     window_size;
  real    window[MaxWindow];

  // Inner eye height at every column of the last fold, for the testbench's margin scan
  real    scan_height[Columns];

  initial begin
    received = 0;
    sent_dropped = 0;
    next_bit = 0;
    phase_set = 0;
    collecting = 0;
    rx_valid_o = 0;
    rx_word_o = '0;
    eye_done_o = 0;
    eye_height_o = 0;
    eye_width_o = 0;
    eye_centre_o = 0;
    eye_bits_o = 0;
    eye_errors_o = 0;
  end

  function automatic real modulo_one(real x);
    return x - $floor(x);
  endfunction

  // Sent bits

  always @(sent_block_i) if (sent_block_i != 0) begin
    if (sent.size() == 0 && sent_dropped == 0) sent_start = sent_i.main_time[0];
    for (int j = 0; j < BlockBits; j++) sent.push_back(sent_i.main_bits[j]);
    while (sent.size() > SentKept) begin
      void'(sent.pop_front());
      sent_dropped++;
    end
  end

  function automatic logic sent_bit(longint index);
    assert (index >= sent_dropped && index < sent_dropped + sent.size())
      else $fatal(1, "tura_model_receiver: sent bit %0d is not held", index);
    return sent[index - sent_dropped];
  endfunction

  // Far-end samples and decisions

  function automatic real sample_at(longint index, real fraction);
    assert (index >= 0 && index + 1 < received && index + RingSize > received)
      else $fatal(1, "tura_model_receiver: sample %0d is not held", index);
    return ring[index % RingSize] * (1 - fraction) + ring[(index + 1) % RingSize] * fraction;
  endfunction

  always @(block_i) if (block_i != 0) begin
    // A request is held high until eye_done_o answers it.
    if (!eye_start_i) eye_done_o = 0;
    if (eye_start_i && !eye_done_o && !collecting) begin
      assert (eye_bits_i > 0 && eye_bits_i <= MaxEyeBits)
        else $fatal(1, "tura_model_receiver: eye of %0d bits, the model takes 1 to %0d", eye_bits_i, MaxEyeBits);
      window_first = (received / PointsPerUi + 2) * PointsPerUi;
      window_size = (eye_bits_i + 2) * PointsPerUi + 1;
      collecting = 1;
    end

    samples = samples_i.value;
    assert (samples_i.first == received) else $fatal(1, "tura_model_receiver: far-end samples out of order");
    foreach (samples[i]) begin
      ring[(received + i) % RingSize] = samples[i];
      if (collecting && received + i >= window_first && received + i < window_first + window_size) begin
        window[received + i - window_first] = samples[i];
      end
    end
    received += samples.size();

    if (!phase_set && sent.size() != 0) begin
      phase = modulo_one((sent_start + cursor_i) / param("ui"));
      phase_set = 1;
    end

    while (phase_set) begin
      automatic real position = (next_bit + phase) * PointsPerUi;
      automatic longint index = longint'($floor(position));
      if (index + 1 >= received) break;
      rx_bits.push_back(sample_at(index, position - index) > 0);
      rx_times.push_back((next_bit + phase) * param("ui"));
      next_bit++;
    end

    if (collecting && received >= window_first + window_size) begin
      collecting = 0;
      measure();
      eye_done_o = 1;
    end
  end

  // A word goes out once its last bit has been sampled.
  always @(posedge clk_word_i) begin
    rx_valid_o <= 0;
    if (rx_bits.size() >= 32 && rx_times[31] <= now()) begin
      logic [31:0] word;
      for (int i = 0; i < 32; i++) begin
        word[i] = rx_bits.pop_front();
        void'(rx_times.pop_front());
      end
      rx_word_o <= word;
      rx_valid_o <= 1;
    end
    assert (rx_bits.size() < 4 * 32 || rx_times[3 * 32] > now())
      else $fatal(1, "tura_model_receiver: decisions pile up; the word clock is slower than the data");
  end

  // Eye fold

  function automatic real offset(int column);
    return real'(column - Middle) / PointsPerUi;
  endfunction

  // First guess of the centre: the circular mean of the zero-crossing phases, plus half a UI
  function automatic real crossing_centre();
    real sum_cos = 0;
    real sum_sin = 0;
    int crossings = 0;
    for (int i = 0; i + 1 < window_size; i++) begin
      if ((window[i] > 0) != (window[i + 1] > 0)) begin
        real share = window[i] / (window[i] - window[i + 1]);
        real angle = 2 * 3.14159265358979323846 * (i + share) / PointsPerUi;
        sum_cos += $cos(angle);
        sum_sin += $sin(angle);
        crossings++;
      end
    end
    assert (crossings > 0) else $fatal(1, "tura_model_receiver: no zero crossing in the eye window");
    return modulo_one($atan2(sum_sin, sum_cos) / (2 * 3.14159265358979323846) + 0.5);
  endfunction

  // Fold on the centre; sent bits, not decisions, sort the columns into ones and zeros.
  function automatic void fold(input real centre, output int bits, output int errors,
                               output real height[Columns]);
    real    span = real'(window_size - 1) / PointsPerUi;
    int     first = int'($ceil(1.0 - centre - 1e-9));
    int     last = int'($floor(span - centre - 1.0 + 1e-9));
    real    position = centre * PointsPerUi;
    int     whole = int'($floor(position));
    real    fraction = position - whole;
    logic   decisions[];
    longint expected;
    int     best_shift = 0;
    int     best_errors = -1;
    real    lowest_one[Columns];
    real    highest_zero[Columns];
    bit     seen_one = 0;
    bit     seen_zero = 0;

    bits = last - first + 1;
    decisions = new[bits];
    for (int b = 0; b < bits; b++) begin
      decisions[b] = window_sample(whole + (first + b) * PointsPerUi, fraction) > 0;
    end

    // Sent bit of the first folded bit, found from the pulse-response peak and then by the
    // fewest mismatches within three bits
    expected = longint'($floor(((window_first * grid_i + (centre + first) * param("ui")) - cursor_i
                               - sent_start) / param("ui") + 0.5));
    for (int step = 0; step <= 6; step++) begin
      int shift = (step % 2 == 0) ? step / 2 : -(step + 1) / 2;
      int count = 0;
      for (int b = 0; b < bits; b++) count += int'(decisions[b] != sent_bit(expected + shift + b));
      if (best_errors < 0 || count < best_errors) begin
        best_errors = count;
        best_shift = shift;
      end
    end
    errors = best_errors;

    foreach (lowest_one[c]) begin
      lowest_one[c] = 1e30;
      highest_zero[c] = -1e30;
    end
    for (int b = 0; b < bits; b++) begin
      logic one = sent_bit(expected + best_shift + b);
      int base = whole + (first + b) * PointsPerUi - Middle;
      if (one) seen_one = 1;
      else seen_zero = 1;
      for (int c = 0; c < Columns; c++) begin
        real value = window_sample(base + c, fraction);
        if (one && value < lowest_one[c]) lowest_one[c] = value;
        if (!one && value > highest_zero[c]) highest_zero[c] = value;
      end
    end
    assert (seen_one && seen_zero) else $fatal(1, "tura_model_receiver: sent bits are all ones or all zeros");
    foreach (height[c]) height[c] = lowest_one[c] - highest_zero[c];
  endfunction

  function automatic real window_sample(int index, real fraction);
    if (fraction == 0) return window[index];
    return window[index] * (1 - fraction) + window[index + 1] * fraction;
  endfunction

  function automatic real crossing(real height[Columns], int lower, int upper);
    real share = height[lower] / (height[lower] - height[upper]);
    return offset(lower) + share * (offset(upper) - offset(lower));
  endfunction

  // Edges in UI of the open run that holds column index
  function automatic bit opening(input real height[Columns], input int index, output real left,
                                 output real right);
    if (height[index] <= 0) return 0;
    left = offset(0);
    right = offset(Columns - 1);
    for (int c = index - 1; c >= 0; c--) begin
      if (height[c] <= 0) begin
        left = crossing(height, c, c + 1);
        break;
      end
    end
    for (int c = index + 1; c < Columns; c++) begin
      if (height[c] <= 0) begin
        right = crossing(height, c - 1, c);
        break;
      end
    end
    return 1;
  endfunction

  // Move the centre to the middle of the open run, or of the run around the highest column
  // within half a UI when the guess sits on a closed phase
  function automatic real refine_centre(real centre, real height[Columns]);
    int index = Middle;
    real left;
    real right;
    if (height[index] <= 0) begin
      for (int c = Middle - PointsPerUi / 2; c <= Middle + PointsPerUi / 2; c++) begin
        if (c == Middle - PointsPerUi / 2 || height[c] > height[index]) index = c;
      end
      if (height[index] <= 0) return centre;
    end
    void'(opening(height, index, left, right));
    return modulo_one(centre + (left + right) / 2);
  endfunction

  function automatic void measure();
    real centre;
    real height[Columns];
    real left;
    real right;
    int  bits;
    int  errors;
    real moved;

    centre = crossing_centre();
    fold(centre, bits, errors, height);
    centre = refine_centre(centre, height);
    fold(centre, bits, errors, height);

    scan_height = height;
    eye_height_o = height[Middle];
    eye_width_o = opening(height, Middle, left, right) ? right - left : 0;
    eye_centre_o = centre;
    eye_bits_o = bits;
    eye_errors_o = errors;

    // The window starts on a UI boundary, so its centre is also the decision phase. Take the
    // nearest whole-UI alias so that no bit is skipped or decided twice.
    moved = centre;
    while (moved - phase > 0.5) moved -= 1;
    while (phase - moved > 0.5) moved += 1;
    phase = moved;
  endfunction

endmodule
