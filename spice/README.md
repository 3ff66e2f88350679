# Transistor blocks

Each file here holds one hand-written block as a SPICE subcircuit on the ASAP7
FinFET models. Parents (`clock_divider`, `latch_tree`, `tx_lane`,
`driver_array`, `phase_monitor`, `phase_buffer`) instantiate leaf blocks and
are included by the decks. The only devices outside a leaf block are those of
`held_pass_gate`, the pass gate held on that delays the s0 retime flop's
clock. It is a subcircuit of `latch_tree.sp`, so the mux bench includes that
file and clocks its own s0 flop through the same gate.

## Netlist conventions

| Item | Rule |
|---|---|
| Supplies | Every block has `vdd` and `vss` ports. NMOS bodies go to `vss`, PMOS bodies to `vdd`. |
| Devices | OSDI BSIM-CMG, so instance names start with `N`. Gate length is always `l=20n`; width is set by `nfin`. |
| Junctions | Each source and drain carries its junction geometry: area `nfin * 27 nm * 34 nm`, perimeter `2 * (nfin * 27 nm + 34 nm)`, written with the block's own `fin_area`, `fin_perim` and `end_perim` parameters. |
| Wire load | Every internal net and every output port gets one `{wire_c}` capacitor to `vss`. Parents add none, so each net is loaded once. |
| Passives | Resistors and capacitors are ideal, scaled by `{rspread}` and `{cspread}`. |
| Sizes | The reason for a size sits beside the device as an inline `$` comment. |
| Grouping | `driver_cell` takes `cells=n` and multiplies every fin count, junction and wire capacitor by it and divides every resistor by it, so one instance stands for n cells with the same inputs. |

The corner header (models, temperature, `vdd`, `rspread`, `cspread`,
`wire_c`, `vt_sigma`) comes from the sign-off configuration, so no block
includes a model file.

A device with four fins, for example:

```
.param fin_area=0.918e-15 fin_perim=54e-9 end_perim=68e-9
Nn1 out in vss vss nmos_rvt l=20n nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perim+end_perim} pdej={4*fin_perim+end_perim} $ drives 16 gate fins
```

## Phase trims

`phase_buffer` sits on each of the four phase lines in place of the plain
clock buffer. It is four `phase_trim` stages in series followed by the
existing `clock_buffer`, so the phase nets keep today's drive. A
`phase_trim` stage is an inverter with a 12-fin NMOS against a 78-fin PMOS
and a 7-bit bank on its output. Bit k connects 2^k units, each a one-fin rvt
PMOS switch with its junctions and the wire along one unit of bank. The bank
slows the falling edge of the stage's output by the same charge at every code
step, which keeps the step even across the whole code, and each select line
is driven by an inverter of one fin for every four switch fins.

Every stage moves the falling edge of its own output, so its place in the
chain picks the edge of the phase net that it moves:

| Stage | Code | Moves at `out` | Notes |
|---|---|---|---|
| `xrise` | `rise0` to `rise6` | rising edge | |
| `xfall` | `fall0` to `fall6` | falling edge | |
| `xskew_rise` | `skew0` to `skew6` | rising edge | |
| `xskew_fall` | `skew0` to `skew6` | falling edge | 15 and 98 fins, since it drives the clock buffer |

Codes are binary with bit 0 the LSB, each pin at 0 or vdd, and code 64 is mid
code. A higher code delays its edge. A pin drives only the gates of its bit's
select driver, so the logic can reach it through about 1 kohm. The bank also
loads the other edge a little, because a switch conducts whenever the output
is above its threshold, and `blk_phase_trim` prints how much.

## Phase buffers in the lane

`tx_lane` puts a `phase_buffer` on each of its four phase lines, so every
block clocked by k0 to k270 sees the trimmed phases, and the four buffers sit
on the lane's own supply. The lane takes three codes on pins of its own
(`duty_i0` to `duty_i6`, `duty_q0` to `duty_q6`, `skew_q0` to `skew_q6`,
after `zpd6` in the port list), and the trims that no code moves are tied
to mid code inside `tx_lane` (bit 6 to `vdd`, bits 0 to 5 to `vss`):

| Line | Rise code | Fall code | Skew code |
|---|---|---|---|
| k0 | 64 | `duty_i` | 64 |
| k180 | `duty_i` | 64 | 64 |
| k90 | 64 | `duty_q` | `skew_q` |
| k270 | `duty_q` | 64 | `skew_q` |

A higher `duty_i` therefore moves k0 falling and k180 rising later together,
`duty_q` does the same for k90 and k270, and a higher `skew_q` delays both
edges of k90 and k270. `tx_lane` also holds the `phase_detector` on k0 to
k270 where the muxes take them, with its own `comparator_strongarm` behind a
`clock_buffer`. Its netlist is written by `tools/gen_phase_detector.py`, and
`doc/phase_detector.md` describes it.

Every block bench that clocks a block from the phase nets drives them the
same way, through a `phase_buffer` at mid code, and includes this file.

## Phase trim bench

`blk_phase_trim` drives the four phase buffers from the bench phases and loads
k0 to k270 as the lane does: the first divider stage, the retime flops and
latch (s0 behind `latch_tree`'s own held pass gate), the three muxes and the
phase detector's input stages (`phase_detector_inputs`, at rest on select 3).
It sweeps every code of each trim with the other two codes at mid code and
prints the range about mid code, the largest step, the number of backward
steps, the cross-edge shift, the insertion delay of every line at mid code and
the charge each bench phase delivers. `benches/model/trim_table.py` runs the
same deck to write the model's `phase_trim.txt`.

| Corner | Smallest range about mid code | Largest step | Backward steps | Insertion at mid code | Deck |
|---|---|---|---|---|---|
| tt | 8.81 ps | 0.180 ps | 0 | 59 ps | without the detector load |
| ss | 11.38 ps | 0.283 ps | 0 | 79 ps | c4b8807 |
| ff | 6.93 ps | 0.143 ps | 0 | 47 ps | without the detector load |

These are schematic figures of the deck at a 1 ps step. The tt and ff rows
come from the deck before the detector's input stages were added and before
the faster retime flop and five-fin pass gate, and they have not been rerun
since. At ss the largest step (the skew code on the falling edge) rose from
0.259 to 0.283 ps over those changes, against the limit of 0.3 ps, and the
charge that the four bench phases deliver differs by 0.0002%. Note that the
insertion is about three times the 25 ps first estimated, because each edge
crosses two trimmed stages, and that the fall code moves the rising edge by up
to 4.1 ps at ss.
