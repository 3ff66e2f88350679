// Real-number model of the lane from the logic's data_o to the far-end decisions.

module tura_model_lane
  import tura_model_pkg::*;
(
  input  logic        clk_half_i,
  input  logic        clk_word_i,
  input  logic [15:0] data_i,
  input  logic [31:0] mode_i,
  input  logic [6:0]  zpu_i,
  input  logic [6:0]  zpd_i,
  // slot starts moved by the phase path, mean removed (s)
  input  real         slot_shift_i [4],
  output logic [31:0] rx_word_o,
  output logic        rx_valid_o,
  // far-end eye on request: hold eye_start_i high until eye_done_o rises
  input  logic        eye_start_i,
  input  int          eye_bits_i,
  output logic        eye_done_o,
  output real         eye_height_o,
  output real         eye_width_o,
  output real         eye_centre_o,
  output int          eye_bits_o,
  output int          eye_errors_o
);

  timeunit 1ps;
  timeprecision 1fs;

  logic [BlockBits-1:0] frame_bits;
  real                  frame_origin;
  int unsigned          frame_block;
  tap_frame             taps;
  int unsigned          tap_block;
  source_frame          source;
  real                  edge_time;
  int unsigned          source_block;
  sample_frame          samples;
  real                  grid;
  real                  cursor;
  int unsigned          sample_block;

  initial load();

  tura_model_latch_tree u_latch_tree (
    .clk_half_i,
    .data_i,
    .bits_o   (frame_bits),
    .origin_o (frame_origin),
    .block_o  (frame_block)
  );

  tura_model_mux u_mux (
    .slot_shift_i,
    .bits_i   (frame_bits),
    .origin_i (frame_origin),
    .block_i  (frame_block),
    .frame_o  (taps),
    .block_o  (tap_block)
  );

  tura_model_driver u_driver (
    .mode_i,
    .zpu_i,
    .zpd_i,
    .frame_i     (taps),
    .block_i     (tap_block),
    .frame_o     (source),
    .edge_time_o (edge_time),
    .block_o     (source_block)
  );

  tura_model_channel u_channel (
    .frame_i     (source),
    .edge_time_i (edge_time),
    .block_i     (source_block),
    .frame_o     (samples),
    .grid_o      (grid),
    .cursor_o    (cursor),
    .block_o     (sample_block)
  );

  tura_model_receiver u_receiver (
    .clk_word_i,
    .samples_i    (samples),
    .grid_i       (grid),
    .cursor_i     (cursor),
    .block_i      (sample_block),
    .sent_i       (taps),
    .sent_block_i (tap_block),
    .eye_start_i,
    .eye_bits_i,
    .rx_word_o,
    .rx_valid_o,
    .eye_done_o,
    .eye_height_o,
    .eye_width_o,
    .eye_centre_o,
    .eye_bits_o,
    .eye_errors_o
  );

endmodule
