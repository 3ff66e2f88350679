# Design failures

Each failure met while building the lane, with its cause and the fix. Figures
come from transistor (schematic) runs at tt unless a line says otherwise.

## Channel

- **Whole-network scaling missed the loss target by 1.27 dB.** A hand-placed
  sqrt(f) and constant-tan(delta) ladder, scaled as a whole, did not follow the
  loss formula, because the formula assumes small loss and in a 30 ps ladder the
  series resistance reaches wL at a few GHz. Fix: a least-squares fit of every
  branch value.
- **The fit did not repeat at the last digit.** The first per-branch fit was
  still moving by 5e-5 a step when it stopped, so round-off changed the
  netlist. Fix: a second-difference smoothness penalty, which converges in 14
  steps, and values written to 4 digits.
- **The pulse-response check failed on an ideal line.** A 300 GHz grid cut the
  corners of the trapezoid and rang by 3.4%. Fix: a 2 THz grid for that check.
- **A 20 ps ladder matched poorly (about 10.5 dB return loss).** Fix: a 30 ps
  ladder in 12 sections, with the T line carrying the rest of the 100 ps.

## Logic and cosimulation

- **The cosimulation library got the wrong name.** vlnggen names its output
  after the first `.v` argument, so `.sv` sources gave `.so`. Fix: a small
  `tura_lane_cosim.v` wrapper that includes the sources.
- **A failed Verilator build looked like success.** vlnggen exits 0 when
  Verilator or g++ fails. Fix: the build script checks the log and the library.
- **A missing cosimulation library gave a silent all-zero stream.** ngspice only
  warns and the run exits 0. Fix: the block bench checks the library with
  `fopen` and quits with an error; the lane bench checks it before it starts.
- **Port order of the cosimulation vectors.** The Verilator shim hands vector
  bits over MSB first. Fix: the instance port lists are written MSB first.
- **Hold race on the word clock.** cw rises about 15 ps after c1 rises, so
  sampling cw on the rising edge of c1 had 15 ps of hold margin (found by
  analysis). Fix: cw is sampled on the falling edge of c1, half a period away
  from both of its edges.

## Clock path, latch tree and retiming

- **No DC operating point.** Keepers and the TSPC dynamic nodes have no single
  DC state, and the latch-tree bench stopped with "timestep too small". Fix:
  the benches and the lane start from zero (`uic`), which the dividers tolerate
  because they start from any state.
- **Divider lost charge on z at ss.** With the clocked NMOS at the bottom of the
  output stack, z shared charge with the stack node and fell 0.13 V when y
  precharged. Fix: the clocked device sits next to z.
- **Tc too long for s0 setup.** The first cut gave Tc of 51 to 56 ps at tt. Fix:
  an slvt clock buffer and select and larger divider devices on the z-rise
  path, for 35 to 44 ps.
- **Slow retiming flop.** The first clocked-inverter flop had 26 to 32 ps
  clock-to-q and 35 ps setup. Fix: a pass-gate master-slave flop with an slvt
  slave, for 15.8 ps and 8 to 10 ps.
- **Divider q and qb skewed by 10.5 ps.** A one-fin inverter on the q side.
  Fix: upsized, 2.6 ps after the buffers.
- **s0 setup at ss about 7.6 ps** (hand combination of the ss Tc and the ss
  flop setup). Fix: the master PMOS closes from a delayed clock, trading hold
  that is plentiful for setup, for about 10.5 ps (still a hand combination).
- **Latch hold search failed at every setting.** The next flop's pass gate kicks
  the latch output by about 20% at the closing edge. Fix: hold is judged as no
  mid-level crossing and a settled final level.
- **Six of 80 bits wrong at ss in the latch-tree bench.** All were in the first
  frame, which still held start-up state. Fix: the check starts one frame later.
