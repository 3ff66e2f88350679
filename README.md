# TURA

TURA is one lane of a 25 Gb/s NRZ transmitter for chiplet-to-chiplet links on
an organic package, in ASAP7 at 0.7 V. A 32-bit word at 781.25 MHz is
serialised in three steps (32:16 in logic, 16:4 in a transistor latch tree,
4:1 in three quarter-rate muxes) and sent by a segmented SST driver of 16
identical unit cells. Each cell carries pre-cursor, main or post-cursor data,
so the FFE is set by how many cells are in each mode while the output stays
at 50 ohm. Clocks come from four 6.25 GHz bench phases, and a TSPC divider
makes the latch-tree and word clocks. The design is pre-layout, on the kit's
predictive FinFET models.

```
 word[31:0] 781.25 MHz
      |
 +----v-------------+  data[15:0]  +------------+ r[3:0]  +---------+ s[3:0] +-----------+ pre/main/post +----------+ padp/padn +---------+   +----------------+
 | logic (SV)       |--1.5625Gb/s->| latch tree |-------->| retime  |------->| 3 x mux   |-------------->| 16 x SST |--200 fF---| channel |---| 200 fF, 100 R  |
 | PRBS7, 32:16     |              | 16:8, 8:4  | 6.25Gb/s| 4 flops |        | 4:1, q/qb |               | unit cell|           | RLGC    |   | bench receiver |
 +--^----------^----+              +-----^------+         | 1 latch |        +-----^-----+               +----^-----+           +---------+   +----------------+
    | c1, cw   |                         | c1, c3         +----^----+              |                          | mode, zpu, zpd
    |     +----+-----------------+       |                     |                   |
    +-----| TSPC divider /2/2/2  |<-- ck0, ck90, ck180, ck270 (bench, through clock buffers)
          +----------------------+
```

## Results

Figures at the typical corner (0.70 V, 25 C), from the whole lane on
transistors (`make lane`, the `lane` bench of `signoff/tura.toml`), with the
logic cosimulated in Verilator. The lane compares a short PRBS7 run, so a zero
is a count of bits, not an error rate.

| Figure | Value | Source | Specification |
|---|---|---|---|
| PRBS7 bits compared | 259 | schematic, lane at tt | at least 254 |
| PRBS7 errors (far end and tap check) | 0 | schematic, lane at tt | 0 |
| Far-end eye height, differential | 159 mV | schematic, lane at tt | at least 50 mV at ss (trained) |
| Far-end eye width | 0.71 UI | schematic, lane at tt | at least 0.6 UI |
| Energy, latch-tree input to pad | 0.24 pJ/bit | schematic, lane at tt | at most 1.1 pJ/bit |
| Lane CPU time | 450 s | lane at tt | at most 10 CPU-minutes |

The trim codes (zpu 47, zpd 54, the tt codes of the leg sweep) and the FFE
preset (1 pre-cursor cell, 2 post-cursor cells) are set by the lane bench
until the calibration logic and the model exist. With those same codes the
lane carries data at ff but not yet at ss:

| Corner | Errors in 259 bits | Eye height | Eye width | Energy | CPU time |
|---|---|---|---|---|---|
| tt | 0 | 159 mV | 0.71 UI | 0.24 pJ/bit | 450 s |
| ss | 10 | closed (-22 mV) | 0 UI | 0.19 pJ/bit | 392 s |
| ff | 0 | 198 mV | 0.77 UI | 0.30 pJ/bit | 500 s |

All three rows come from the lane bench on the schematic (`make lane
CORNER=...`). At ss the mux slot widths miss their budget and the tt codes
leave the driver weak. Every specification row that is not met yet, and every
block, bench and fault not built yet, is listed with its reason in
`signoff/pending`.

![Far-end eye at tt](doc/img/eye_tt.png)

## Blocks

Every block between the cosimulated logic and the bench receiver is
transistors. The block benches run by hand (`make blocks BENCH=blk_mux
CORNER=ss`); no row reads them, so CI does not run them.

| Block | Devices | In the lane | Block bench | At tt (block bench, schematic) |
|---|---|---|---|---|
| `clock_buffer` | 4 | 4 phases, 5 divided clocks | `blk_clock_buffer` | edges under 10 ps into 10 fF |
| `divider_tspc` | 15 | 3 (c3, c1, cw) | `blk_divider` | starts from any state |
| `serializer_2to1` | 32 | 8 for 16:8, 4 for 8:4 | `blk_serializer`, `blk_latch_tree` | Tc 35 to 43 ps, worst retiming margin 28.8 ps |
| `retime_flop`, `retime_latch` | 20, 12 | 4, 1 | `blk_retime` | flop setup 8.1 ps, hold 3.4 ps |
| `mux_4to1` | 50 | 3 (pre, main, post) | `blk_mux` | slots 36.9 to 42.2 ps, q to qb skew 1.8 ps |
| `driver_cell` | 101 | 16 | `blk_driver_leg`, `blk_driver_cell` | 800 ohm at zpu 47, zpd 54, step 0.7%, swing 0.70 Vppd |

The lane bench merges the driver cells of one mode into one instance with
`cells=n`, which scales every device and resistor of the cell, so the lane
simulates three driver instances instead of 16. `TURA_LANE_CELLS=explicit
make lane` runs the 16 separate cells of `spice/driver_array.sp` instead. At
tt that run gave 0 errors, 159.1 mV and 0.711 UI against 159.2 mV and
0.712 UI grouped, for 1029 CPU-s against 450.

## Getting started

Two commands do all the set-up on a fresh machine and then run:

```
make lane          # the whole lane on transistors at tt (CORNER=ss or ff for the others)
make test          # unit tests: measurement, channel, cosimulation, RTL, block-bench checks
```

Both create a Python environment under `build/venv` (numpy, matplotlib and
pytest from PyPI, pinned in `requirements.txt`) and build the Verilator model
of the logic for ngspice. They need these tools on the path: ngspice 45 with
OSDI and XSPICE, Verilator 5, Icarus Verilog, a C++ compiler, Python 3.11, and
the ASAP7 kit under `$PDK_ROOT` (`/opt/pdk/asap7`).

`make lane` prints the bits compared, the errors and the far-end eye height
and width. `make lane CORNER=nokit` stops at once and names the corners that
exist.

## Sign-off

The project needs the `signoff` tool. `signoff run signoff/tura.toml` runs
every bench that a specification row reads, at each corner of the row, and
holds each figure to its limit. CI runs it whole on every landing. Only a last line of `SIGNOFF PASS` is signed
off. While items stay in `signoff/pending` the verdict is `SIGNOFF OPEN`.

## Repository

| Path | Contents |
|---|---|
| `spice/` | Transistor blocks, one subcircuit a file, and the parents `clock_divider`, `latch_tree`, `driver_array`, `tx_lane`; the generated channel |
| `rtl/` | SystemVerilog: PRBS7 generator, 32:16 stage, cosimulation top |
| `benches/lane/` | The lane bench and the cosimulation bench subcircuit |
| `benches/blocks/` | Block benches (`make blocks BENCH=blk_mux`) |
| `tools/tura/` | Channel generator, eye and tap measurement, PRBS reference, energy |
| `tests/` | Unit tests; `tests/cases/` holds inputs the project writes |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, failure log, plots |
