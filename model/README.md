# Real-number model

The model is real-number SystemVerilog, one block a module, written as the
equations of the block it stands for. It takes every parameter from block runs
on transistors at the same corner, which the model bench makes and writes into
one folder. The model reads that folder at run time (`+params=FOLDER`), so one
build serves every corner.

## Parameter folder

Every value is in SI units. A missing file, a missing name or a line that does
not read as a number stops the model with an error.

`params.txt` holds one `name value` pair a line (`#` starts a comment):

| Name | Meaning |
|---|---|
| `vdd` | supply of the corner (V) |
| `ui` | unit interval (s) |
| `rref` | bench reference resistor for the pull-down search, to vdd (ohm) |
| `cmp_offset` | raw input-referred offset of the comparator in this run (V) |
| `cmp_trim_step` | offset trim step (V) |
| `cmp_trim_bits` | offset trim width |
| `cell_cap` | driver capacitance on each pad for one cell, off fingers included (F) |
| `edge_time` | 0 to 100% ramp of a cell's Thevenin voltage (s) |
| `delay_pre`, `delay_main`, `delay_post` | from a slot boundary (bench phase crossing) to the middle of that tap's Thevenin edge (s) |
| `slot_edge_0` to `slot_edge_3` | error of the start of slot k against k UI, mean removed (s) |
| `rise_skew` | rising Thevenin edges later than falling ones by this (s) |
| `latency_word` | from the c1 edge that launches a word's first half to that word's first bit at the pad (s) |
| `channel_rsource` | source resistance on each pad used for `channel_step.txt` (ohm) |
| `channel_dt` | sample spacing of `channel_step.txt` (s) |

`leg_pu.txt` and `leg_pd.txt` hold 128 rows `code r_cal r_cal_half r_link`,
one driver leg at the corner's own rspread: `r_cal` with half the supply
across the leg (the calibration point), `r_cal_half` the same with the
half-weight finger on, and `r_link` with a quarter of the supply across it
(the link's operating point). `r_cal` and `r_cal_half` are taken from the
replica leg, which is what the calibration compares, and `r_link` from the
driver cell, so a replica that differs from the cell moves the calibrated
impedance in the model as it would on the chip.

`channel_step.txt` holds rows `t v`, uniform in `t` from 0: the far-end
differential voltage for a 1 V differential step of the driver's Thevenin
source at t = 0, behind `channel_rsource` and the driver capacitance of 16
cells on each pad, through pads, ladder and termination.
