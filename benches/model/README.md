# Model bench

The model bench (`model` in `signoff/tura.toml`) characterises the transistor
blocks at one corner, writes the model's parameter folder (described in
`model/README.md`), and then runs the logic on the model, which finds the trim
codes, the comparator trim and the FFE preset. Every deck includes the
corner's header and the cells that signoff hands over, so the figures belong
to the same netlist and corner as the rows they feed. The lane bench imports
the same code, runs it first, and drives the transistor lane with the codes
and preset that the logic found. It leaves out the runs that only the model
bench's rows read (the legs at the ends of the rspread range and the
latch-tree deck), so its `latency_word` is a stand-in.

`make params CORNER=ss` runs the bench at one corner and keeps its folder in
`build/params/ss`. The model binary must be built first (`make model`).

## Characterisation

| Part | Deck | What is run | Feeds |
|---|---|---|---|
| Driver legs | `legs.sp` | One cell in main mode, both codes stepped 0 to 127 by pulse sources, 500 ps a code. The pads sit at the link point (a quarter of the supply across each leg) for 400 ps and at the calibration point (half) for the rest. Run at the corner's own rspread and at 0.85 and 1.15. | `r_link`, `trim_spare_codes`, `trim_step_pct` |
| Replica legs | `replicas.inc`, added to `legs.sp` | Both replicas on the same codes at the corner's own rspread, node held at half the supply, half finger off for 400 ps and then on. | `r_cal`, `r_cal_half` |
| Pad capacitance | `pad_cap.sp` | 16 cells at the 800 ohm codes, pads held at their link levels, AC at 6.25 GHz. | `cell_cap` |
| Channel | `channel_step.sp` | A 1 V differential step behind `channel_rsource` and 16 cells' capacitance on each pad, through `spice/channel.sp` into 100 ohm, 4 ns at 0.5 ps. A 60 ns coarse run checks that it settles to the DC divider. | `channel_step.txt` |
| Pad edge | `edge.sp` | The three muxes from the bench phases through phase buffers at mid code into 16 cells on main data, pads into the channel. Each stream carries one bit a frame, so the pad holds every level for 8 UI. | `edge_time` |
| Taps | `benches/blocks/taps.sp` | The tap bench's own deck, ideal phases at mid code. | `delay_pre`, `delay_main`, `delay_post`, `slot_edge_k`, `rise_skew` |
| Retiming | `benches/blocks/latch_tree.sp` | The latch-tree bench's own deck on E1, at mid code and then at the phase codes that the logic finds. | `timing_margin_ps`, `latency_word` |
| Comparator | `benches/blocks/comparator_strongarm.sp` | The comparator bench's own deck, no mismatch, up to its trim figures. | `cmp_trim_step`, `cmp_trim_bits`, `cmp_offset` |
| Phase trims | `trim_table.characterise(corner)` in `trim_table.py` | The rows of `phase_trim.txt`, from its own decks. | `phase_trim.txt` |
| Phase detector | `detector_gain.characterise(corner)` in `detector_gain.py` | The detector's gains and offsets, from its own decks. | `pd_gain_i`, `pd_gain_q`, `pd_gain_s`, `pd_offset`, `pd_cmp_offset` |

A block bench deck that is missing, or that does not print every figure we
read as a number, stops the bench. The trim table and the detector's figures
are checked before they are written (128 rows in code order, shifts against mid
code that rise with the code on each trim's own edge, positive gains), and a
table or figure that fails stops the bench too.

One stand-in is left. The lane and driver benches leave out the latch-tree
deck, so their `latency_word` is a fixed 1 ns, printed as a `stand-in:` line
and written as a comment at the top of `params.txt` and `phase_trim.txt`.

The decks run side by side, each in its own folder and ngspice process,
`TURA_WORKERS` at a time (4 unless it is set). The decks that need no other
deck's answer start first, the latch-tree deck ahead of the rest because it
is the longest, and the pad capacitance, edge and channel decks follow once
the legs give the 800 ohm codes. The figures are gathered in the order of the
table above, so the printout and the parameter folder do not depend on the
count, and an error is the first one in that order. Each deck is started at
nice 3, so that the single transients beside it in a whole sign-off run (the
lane's own transient, the flow) are not held up behind a bench's four decks.

The lane and driver benches run the same decks at the same corner as this
bench, less the latch-tree deck and the extra legs, and each simulates them
again in its own folder. No bench reads a deck output or a parameter folder
that another bench wrote, even within one sign-off run, so the model step
costs each of them its full CPU time.

The comparator deck is cut short here. Its block bench goes on after the
trim figures with the offset search, the residual offset, the leg steps and
the decision time, which no bench of this folder reads. The model bench
inserts a `quit` at the line in the deck that marks the end of the trim
figures (`BLOCK_DECK_ENDS` in `charz.py`), which saves about 20 of the deck's
53 CPU-s at tt (34 against 53 CPU-s, each deck run alone). The trim figures
are the same as in the whole deck, and a deck without that line stops the
bench.

## Phase buffers in the decks

Every deck here drives the phase nets through four `phase_buffer`s, as
`tx_lane` does. The taps and edge decks keep ideal phases at mid code. Their
slot edges and delays are the model's base, and the model adds the shifts of
its own phase path on top. The edge deck's streams are timed from the bench
phases, so a short first run measures the phase buffers' delay on k0 and
every stream source starts that much later. Each edge is then timed from the
k0 edge that opens its slot (`edge_deck_delay_main_ps`).

The latch-tree deck runs twice in the model bench, each time with the bench
phases at E1. The first run has every code at mid code, which is where the
lane stays when its phase calibration fails, and it starts with the other
decks. The second waits for the training and uses the phase codes that the
logic found on the model. The bench prints the smallest margin of each run
(`timing_margin_mid_code_ps`, `timing_margin_found_codes_ps`) and the worse
of the two as `timing_margin_ps`, which row `timing_margin` judges. When the
found codes are all 64 the second run would repeat the first, so it is left
out. `latency_word` comes from the run at mid code, whose E1 phases move the
stream timing by a few ps against ideal phases, which the model's word
timing does not notice.

## Rules

The 800 ohm code of a leg is the code whose `r_link` is nearest 800 ohm.
`trim_spare_codes` is the smaller distance from that code to code 0 or 127,
the worst over both legs and all three rspread values. `trim_step_pct` is the
largest change between neighbouring codes, in percent of the smaller of the
two, over the codes from one below the lowest 800 ohm code of a leg to one
above its highest.

The bench reference resistor `rref` is 816.4 ohm at every corner. It is
`r_cal` at the fractional code where `r_link` is 800 ohm at tt, interpolated
in conductance. The bench prints that fit at each corner (`rref_fit_ohm`) and
the link-point error that a calibration to 816.4 ohm leaves
(`operating_point_error_pct`).

`edge_time` is the length of a linear ramp whose response through the
characterised network (the near-end step of the channel deck) has the same
20 to 80% time at the pad as the transistor edge, read over the same window
(60 ps before the middle crossing to 100 ps after it). The tap bench times
each tap at the pad. The model wants the middle of the Thevenin ramp, so the
bench subtracts the delay from the ramp's middle to the pad's middle crossing
(about 6 ps at tt).

The comparator bench prints its trip point at mid-scale trim, the `inp - inn`
at which `outp` goes high. The model decides on `inp - inn + cmp_offset`, so
`cmp_offset` is the trip point with its sign turned.

The lane bench compares the model's PRBS7 eye with the transistor eye on the
same codes, preset, bench phase errors and phase codes, as `|model - transistors| / |transistors| x 100`
(`model_height_error_pct`, `model_width_error_pct`). The model's eye carries no
noise or jitter. A closed transistor eye (width 0) gives no width error, and
that row then fails as unmeasured.

## Model runs

| Mode | Used by | Prints |
|---|---|---|
| `+mode=wake` | both benches | cold bring-up on E1 (on ideal phases for `make lane PHASES=ideal`), preset training and wake: codes, trim, phase codes and flag, preset, `zout_pu_ohm`, `zout_pd_ohm`, `bringup_ns`, `wake_ns` |
| `+mode=phase_cases` | model bench | the phase calibration over ten cases, each case's line, `phase_slot_error_ps` and `phase_cases` |
| `+mode=rref_sweep` | model bench at ss and ff | a cold calibration at each of 33 Rref values over one pull-down code step either side |
| `+mode=lane` | lane bench | the far-end eye on given codes, preset and phase codes, with the bench phases at E1 or ideal (`+phases=ideal`), over 1016 bits |

The model bench prints both impedances of the trained calibration and of
every sweep point under `zout_ohm`, so row `zout_model` judges each of them.
It prints each phase case as a `note:` line, and `phase_slot_error_ps` and
`phase_cases` for rows `phase_residual_model` and `phase_cases`. A case whose
search failed stays in the count, and its uncorrected slots enter the worst
error.
