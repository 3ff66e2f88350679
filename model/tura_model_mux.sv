// Pre, main and post 4:1 muxes: tap edges of one frame at the characterised slot boundaries, moved
// by the phase path.

module tura_model_mux
  import tura_model_pkg::*;
(
  input  real                  slot_shift_i [4],
  input  logic [BlockBits-1:0] bits_i,
  input  real                  origin_i,
  input  int unsigned          block_i,
  output tap_frame             frame_o,
  output int unsigned          block_o
);

  timeunit 1ps;
  timeprecision 1fs;

  // Bits of the previous frame that the taps still need, and where its slot 15 starts
  logic last_bit;
  logic second_last_bit;
  real  last_slot_start;
  bit   started;

  initial begin
    block_o = 0;
    last_bit = 1'b0;
    second_last_bit = 1'b0;
    started = 0;
  end

  function automatic real slot_start(real origin, int slot);
    return origin + slot * param("ui") + slot_edge(slot) + slot_shift_i[slot % 4];
  endfunction

  function automatic void add_edge(tap_frame frame, logic [1:0] tap, real when, logic value);
    frame.edge_time.push_back(when);
    frame.edge_tap.push_back(tap);
    frame.edge_value.push_back(value);
  endfunction

  // Main sends bit j in slot j, pre bit j + 1 and post bit j - 1. Pre's slot 15 needs the next
  // frame's bit 0, so that edge goes out with the next frame.
  always @(block_i) if (block_i != 0) begin
    automatic tap_frame frame = new;
    logic [BlockBits+1:0] history;
    history = {bits_i, last_bit, second_last_bit};

    if (started && bits_i[0] != last_bit) begin
      add_edge(frame, TapPre, last_slot_start + param("delay_pre"), bits_i[0]);
    end

    for (int slot = 0; slot < BlockBits; slot++) begin
      automatic real start = slot_start(origin_i, slot);
      if (history[slot + 2] != history[slot + 1]) begin
        add_edge(frame, TapMain, start + param("delay_main"), history[slot + 2]);
      end
      if (history[slot + 1] != history[slot]) begin
        add_edge(frame, TapPost, start + param("delay_post"), history[slot + 1]);
      end
      if (slot < BlockBits - 1 && history[slot + 3] != history[slot + 2]) begin
        add_edge(frame, TapPre, start + param("delay_pre"), history[slot + 3]);
      end
      frame.main_time[slot] = start + param("delay_main");
    end
    frame.main_bits = bits_i;

    last_bit = bits_i[BlockBits-1];
    second_last_bit = bits_i[BlockBits-2];
    last_slot_start = slot_start(origin_i, BlockBits - 1);
    started = 1;
    frame_o = frame;
    block_o <= block_o + 1;
  end

endmodule
