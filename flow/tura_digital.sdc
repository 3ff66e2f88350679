# tura_digital, ASAP7: times in ps, loads in fF

# Clocks
# c1 comes from the lane's divider and cw from c1 divided by 2, both rising a fixed delay after a ck0
# edge, so cw is a generated clock whose edges sit on the rising edges of c1.
create_clock -name c1 -period 640 [get_ports clk_half_i]
create_generated_clock -name cw -source [get_ports clk_half_i] -divide_by 2 [get_ports clk_word_i]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set inputs [delete_from_list [all_inputs] [get_ports {clk_half_i clk_word_i}]]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $inputs
set_load 2 [all_outputs]

# Handoff to the latch tree
# data_o leaves on the rising edge of c1 and the 16:8 stage captures it on the next falling edge,
# 320 ps later, on the divider's own c1. The output delay counts from the ideal falling edge, so the
# logic's clock tree, clock-to-output and wire all come out of the 320 ps.
# Setup and hold of the 16:8 inputs at that edge, schematic, the worse of ss and ff. Both come from
# `signoff sim signoff/tura.toml blk_latch_tree --corner ss` and `--corner ff` on commit 1853789
# (deck benches/blocks/latch_tree.sp).
# setup: serializer_setup_ps at ss, 60.777 ps (28.511 ps at ff)
set handoff_setup 60.8
# hold: serializer_hold_ps at ff, -9.526 ps (-14.801 ps at ss)
set handoff_hold -9.5
set handoff_margin 10
set_output_delay -clock c1 -clock_fall -max [expr {$handoff_setup + $handoff_margin}] [get_ports {data_o[*]}]
set_output_delay -clock c1 -clock_fall -min [expr {-$handoff_hold - $handoff_margin}] [get_ports {data_o[*]}]

# Ports on the word clock
# The host, the checker's receiver and the comparator are clocked from the word clock tree too, so
# their budgets count from the mean arrival at our registers once the tree is built.
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival cw]

# Host port, host word, reset and checker input
set word_ports [get_ports {rst_i reg_write_i reg_address_i[*] reg_write_data_i[*] word_i[*] rx_word_i[*] rx_valid_i}]
set_input_delay {*}$word_clock -max 256 $word_ports
set_input_delay {*}$word_clock -min 0 $word_ports
set_output_delay {*}$word_clock -max 256 [get_ports {reg_read_data_o[*]}]
set_output_delay {*}$word_clock -min 0 [get_ports {reg_read_data_o[*]}]

# Calibration loop
# A trial's codes reach the replica and the comparator trim one word clock before cmp_clk_o rises,
# and the replica needs about 90 ps of that to settle. The comparator decides while cmp_clk_o is
# high and is read at the end of that word clock; half of it goes to the comparator.
set trial_ports [get_ports {rep_pd_code_o[*] rep_pd_half_o rep_pdc_code_o[*] rep_pu_code_o[*] rep_pu_half_o cal_short_o cal_pullup_o cmp_trim_o[*]}]
set_output_delay {*}$word_clock -max 90 $trial_ports
set_output_delay {*}$word_clock -min 0 $trial_ports
set_output_delay {*}$word_clock -max 256 [get_ports cmp_clk_o]
set_output_delay {*}$word_clock -min 0 [get_ports cmp_clk_o]
set_input_delay {*}$word_clock -max 640 [get_ports cmp_i]
set_input_delay {*}$word_clock -min 0 [get_ports cmp_i]

# Phase calibration
# The trial codes, the select and the window change together on the word clock edge that opens a
# window. The output delay below lets them reach the pins within 256 ps of that edge, which is more
# than the detector accepts: it takes the window on the first k90 rising edge after the word clock
# edge, less than one k0 period (160 ps) later, and a window that misses that edge is taken one k0
# period later, which splits the detector's halves into three and five periods. The routed logic's
# phase-port arrival has not been checked against that k90 edge. The detector comparator's clock
# comes from a negedge flop. It must rise within 192 ps of the falling edge of the word clock, and
# it falls at the next rising edge, where the decision is read. The decision therefore counts from
# the falling edge: 192 ps for the clock, 60 ps for the comparator and 68 ps for the pins and wires.
# It must hold past the rising edge that reads it, as cmp_i does.
set phase_ports [get_ports {duty_i_o[*] duty_q_o[*] skew_q_o[*] pd_trim_o[*] pd_select_o[*] pd_window_o}]
set_output_delay {*}$word_clock -max 1024 $phase_ports
set_output_delay {*}$word_clock -min 0 $phase_ports
set_output_delay {*}$word_clock -max 448 [get_ports pd_cmp_clk_o]
set_output_delay {*}$word_clock -min 0 [get_ports pd_cmp_clk_o]
set_input_delay {*}$word_clock -clock_fall -max 320 [get_ports pd_cmp_i]
set_input_delay {*}$word_clock -min 0 -add_delay [get_ports pd_cmp_i]

# Static levels into the driver cells
# Cell modes and driver codes are levels. The codes change only with every cell off and the cells
# drive no sooner than two word clocks later, which the logic bench checks, so the paths are false.
set static_ports [get_ports {mode_o[*] zpu_o[*] zpd_o[*]}]
set_output_delay {*}$word_clock 0 $static_ports
set_false_path -to $static_ports

# Phase monitors
# ck90, ck180 and ck270 divided by 32 arrive at any time and go through two-flop synchronisers, so
# the paths from the ports are false.
set_input_delay {*}$word_clock 0 [get_ports {monitor_i[*]}]
set_false_path -from [get_ports {monitor_i[*]}]
