// tura_digital in a bench, with its host, the phase monitors and the calibration models.
// Included in the body of a testbench, after the nets it uses: rst, host_word, data, rx_word,
// rx_valid, mode, zpu, zpd, stop and the host's eye lines. The phase model's slot shifts
// (slot_shift) are for the bench's lane model.

// Bench phases at 6.25 GHz, ck0 rising at 80 ps; c1 and cw a divider delay after it

logic ck90 = 0;
logic ck180 = 0;
logic ck270 = 0;
logic c1 = 0;
logic cw = 0;

initial begin #120ps; forever begin ck90 = !ck90;   #80ps; end end
initial begin #160ps; forever begin ck180 = !ck180; #80ps; end end
initial begin #200ps; forever begin ck270 = !ck270; #80ps; end end
initial begin #95ps;  forever begin c1 = !c1;       #320ps; end end
initial begin #110ps; forever begin cw = !cw;       #640ps; end end

// Host port

logic        reg_write;
logic [4:0]  reg_address;
logic [31:0] reg_write_data;
logic [31:0] reg_read_data;

tura_model_host u_host (
  .clk_word_i       (cw),
  .reg_write_o      (reg_write),
  .reg_address_o    (reg_address),
  .reg_write_data_o (reg_write_data),
  .reg_read_data_i  (reg_read_data),
  .rx_word_i        (rx_word),
  .rx_valid_i       (rx_valid),
  .eye_start_o      (eye_start),
  .eye_bits_o       (eye_bits),
  .eye_done_i       (eye_done),
  .eye_height_i     (eye_height),
  .eye_width_i      (eye_width),
  .eye_bits_i       (eye_folded),
  .eye_errors_i     (eye_errors)
);

// Logic and calibration loop
// The loop nets carry the names of tura_digital's ports, so that .* connects them.

logic                cal_short_o;
logic                cal_pullup_o;
logic [TrimBits-1:0] cmp_trim_o;
logic                cmp_clk_o;
logic                cmp_i;
logic [6:0]          rep_pd_code_o;
logic                rep_pd_half_o;
logic [6:0]          rep_pdc_code_o;
logic [6:0]          rep_pu_code_o;
logic                rep_pu_half_o;
logic [2:0]          monitor_i;
logic [6:0]          duty_i_o;
logic [6:0]          duty_q_o;
logic [6:0]          skew_q_o;
logic [1:0]          pd_select_o;
logic                pd_window_o;
logic                pd_cmp_clk_o;
logic [6:0]          pd_trim_o;
logic                pd_cmp_i;
real                 node;
real                 reference;
real                 phase_rise [4];
real                 phase_fall [4];
real                 slot_shift [4];
real                 slot_width [4];
real                 pd_out;

tura_digital #(.TrimBits (TrimBits)) u_digital (
  .clk_word_i       (cw),
  .clk_half_i       (c1),
  .rst_i            (rst),
  .reg_write_i      (reg_write),
  .reg_address_i    (reg_address),
  .reg_write_data_i (reg_write_data),
  .reg_read_data_o  (reg_read_data),
  .word_i           (host_word),
  .data_o           (data),
  .rx_word_i        (rx_word),
  .rx_valid_i       (rx_valid),
  .mode_o           (mode),
  .zpu_o            (zpu),
  .zpd_o            (zpd),
  .*
);

tura_model_replica u_replica (
  .pd_code_i   (rep_pd_code_o),
  .pd_half_i   (rep_pd_half_o),
  .pdc_code_i  (rep_pdc_code_o),
  .pu_code_i   (rep_pu_code_o),
  .pu_half_i   (rep_pu_half_o),
  .pullup_i    (cal_pullup_o),
  .node_o      (node),
  .reference_o (reference)
);

tura_model_comparator #(.TrimBits (TrimBits)) u_comparator (
  .inp_i   (node),
  .inn_i   (reference),
  .short_i (cal_short_o),
  .trim_i  (cmp_trim_o),
  .clk_i   (cmp_clk_o),
  .out_o   (cmp_i)
);

// Phase buffers, detector and its comparator

tura_model_phases u_phases (
  .duty_i_i     (duty_i_o),
  .duty_q_i     (duty_q_o),
  .skew_q_i     (skew_q_o),
  .rise_o       (phase_rise),
  .fall_o       (phase_fall),
  .slot_shift_o (slot_shift),
  .slot_width_o (slot_width)
);

tura_model_phase_detector u_detector (
  .rise_i   (phase_rise),
  .fall_i   (phase_fall),
  .select_i (pd_select_o),
  .window_i (pd_window_o),
  .out_o    (pd_out)
);

tura_model_comparator #(.TrimBits (7), .Prefix ("pd_cmp")) u_pd_comparator (
  .inp_i   (pd_out),
  .inn_i   (0.0),
  .short_i (1'b0),
  .trim_i  (pd_trim_o),
  .clk_i   (pd_cmp_clk_o),
  .out_o   (pd_cmp_i)
);

tura_model_monitor u_monitor90  (.ck_i (ck90),  .stop_i (stop[0]), .mon_o (monitor_i[0]));
tura_model_monitor u_monitor180 (.ck_i (ck180), .stop_i (stop[1]), .mon_o (monitor_i[1]));
tura_model_monitor u_monitor270 (.ck_i (ck270), .stop_i (stop[2]), .mon_o (monitor_i[2]));
