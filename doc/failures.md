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
- **Serializer too costly for the lane run.** Twelve serializers of 62
  devices held 744 of the lane's transistors, and every transistor costs about
  half a CPU-second in the lane. Fix: the five latches lose their keepers and
  hold their bit dynamically for at most half a clock period (a held node stays
  within 60 mV of its rail at ss, 125 C), for 32 devices and the same timing
  within 1 ps.
- **q moved before clk in a 30-device serializer.** Driving q straight from the
  clocked inverters, with the polarity inverter moved to d0, gave four glitches
  in blk_serializer: with clkb 10 ps ahead of clk, q crossed mid-level 2.9 ps
  before the clk edge. Fix: the output inverter stays and the polarity inverter
  goes back on d1 (32 devices).

## Quarter-rate mux

- **Clocked-inverter bus too slow.** Four clocked-inverter stacks on one output
  node put eight devices and 2.6 to 2.9 fF on it against a 6.5 kohm stack, a
  time constant of about 17 ps, and the mux gave bit errors. Widening the stacks
  added as much load as drive. Fix: one NAND3 per slot into a NAND4, so each
  node has a small fan-in.
- **Transmission-gate tree.** A two-level tree had the same series-RC limit and
  sent every other slot through one more stage, so the slot widths were uneven.
  Dropped.
- **Slot delays differed by 8 ps.** In a single four-high NAND4 pull-down the
  last input to switch charges the nodes below it, so each slot had its own
  delay (50 to 59 ps). Fix: two pull-down stacks in opposite order.
- **Complement half barely swung.** The splitter's first inverter had 3 fins.
  Fix: 10 and 12 fins.
- **Bench took the wrong edge.** The delay measurement assumed a mux delay under
  one slot, but the delay is about 55 ps. Fix: the bench measures at the first
  change after a run of three equal bits.
- **Stand-in gave 1 ps of false skew.** An XSPICE inverter set to 0.1 ps acted
  as a 1 ps delay, so the measurement tests saw skew that was not there. Fix:
  every stand-in inverter is paired with a buffer of equal delay.
- **Slot widths at ss missed the budget.** With 16 fF on each output the internal
  nodes did not settle within one slot at ss, and the widths spread to 31.8 to
  46.5 ps against 36 to 44 ps (blk_mux at ss). The NAND4's four-high stack drove
  about 2.7 fF, and its stack nodes kept charge from earlier slots. Fix: a new
  mux. Each slot has a pulse made by one NAND2 and one NOR2 of two phases, which
  opens a pass gate from a buffered copy of the stream onto a bus, and a true and
  a complement bus each drive two inverters to q and qb. blk_mux now gives slots
  of 39.4 to 40.6 ps and 11.7 ps edges at ss. The lane at ss, run once with the
  ss 800 ohm codes of blk_driver_leg (zpu 98, zpd 94) set by hand and the 1 pre,
  2 post preset, sent 259 PRBS7 bits without error with a 156.6 mV, 0.732 UI eye.
- **Clocked-inverter bus again too slow.** A first cut of the new mux used
  clocked inverters with the slot pulses (two-high stacks) onto each bus: 19 to
  22 ps bus edges at ss, because four drivers' junctions sit on the bus against
  one stack. Fix: pass gates from 12-fin data inverters, where both devices of
  the gate conduct on either edge.
- **Slot pulses overlapped.** With closing devices as slow as the opening stacks,
  one slot's pass gate was still half on when the next opened, and the two
  sources fought on the bus. Fix: each pulse closes through one device sized
  above the opening stack, which leaves a gap of a few ps in which the bus holds.
- **Wider pass gates made the bus slower.** 5 and 8 fins instead of 4 and 7 took
  the bus edge at ss from 11.7 to 12.1 ps, since the junctions of all four gates
  grow with it. The 4 to 7 ratio also gives equal bus rise and fall.
- **Complement data loaded the streams.** Driving the complement bus from a
  single inverter on each s pin put 24 fins on a pin, 72 on each stream with
  three muxes, and the retiming flops' outputs slowed to 21 ps edges at ss.
  Fix: the complement data goes through three inverters (11 fins on the pin).
  The cost is setup: the pre mux uses a stream in the slot after its change, and
  at ss the complement data settles 4.4 ps before its pulse opens
  (`mux_data_setup_ps` in blk_mux).
- **Lane CPU time over its budget (open).** With the new mux and driver pins the
  lane took 736 CPU-s at tt, against 499 CPU-s for the first mux and cell run
  the same day (lane bench, 259 bits each), and 891 CPU-s at ff. The lane has
  about 150 more devices (14%) and 2.5% more Newton iterations, but each
  iteration took 45% longer to load; that part was not traced further.
- **XSPICE stand-ins ran once only.** In the driver-cell bench, which runs two
  transients, an AC and four operating points, the XSPICE mux stand-in kept its
  state after the first analysis and sent nothing in the second. Fix: the cell
  bench's tests use a stand-in built from behavioural sources.
- **Tap steps read together.** In a first tap bench the three taps shared their
  streams, so each change gave a pre, a main and a post step one slot apart. The
  13-cell main step had not settled when the 2-cell post step began, which put
  2.2 ps of spacing error at tt that was not in the circuit. Fix: each mux gets
  streams of its own in blk_taps and each tap changes alone.

## Driver cell

- **Code sweep too slow.** A .dc sweep, or one operating point a code, took
  about 400 Newton iterations a code, because the model has no voltage limiting
  when a finger gate jumps. Fix: the leg bench steps the codes with pulse
  sources in a slow transient.
- **False step at the 64 carry.** Codes read 45 ps after they changed showed a
  2.3% step that was not there, because a one-fin code inverter settles a 64-fin
  gate slowly. Fix: each code is held 400 ps before it is read.
- **Fins alone could not trim.** Banks made only of fins could not give a step
  under 1.5% together with the range for the switch's spread and rspread. Fix:
  a ballast resistor in each finger and a base resistor across the bank (codes
  25 to 98 over every corner and rspread end, worst step 1.26%).
- **No operating point at ff.** At -40 C the mode decode's NOR stacks, with both
  inputs high, left a floating middle node. Fix: pass-gate muxes with a pull
  device, which converge in all four modes.
- **Zero-ohm resistor.** A series resistor set to 0 was clamped to 1e-12 ohm
  and broke the solution. Fix: the resistor is left out instead.
- **Pad capacitance 87 fF at tt.** With the switches straight on the pad, the
  off fingers loaded it fully. Fix: a 300 ohm series resistor shared by both
  legs of a half, for 67 fF (66.5 fF at ss with the tt codes, 44 fF with the ss
  codes).
- **FFE compression.** With 24 and 40 fin switches the leg at 0.5 V was 1.23
  times its value at 0.175 V, because the bank drop takes gate drive from the
  switch. Fix: 48 and 64 fin switches behind the series resistor, for a ratio
  of 1.06 to 1.08.
- **Data pin capacitance 1.5 fF.** A two-level transmission-gate select into one
  inverter. Fix: a single-level select into a one-fin inverter, for 0.87 fF.
- **Mux loads changed with the preset.** A selected pin loaded its mux through the
  pass gate with the buffer's gate behind it, an unselected pin with the pass
  gate's junction only, so at ss a mux on 2 fF led one on 16 fF by 7.5 to 9.5 ps
  against a 3 ps tap budget. Fix: every pin drives an inverter of its own in every
  mode, and the select follows the inverters. The pin load is 0.43 fF a cell
  with its route stub at ss (blk_driver_cell), and blk_taps puts the taps within
  1.2 ps of one UI at every corner.
- **One-fin pin inverters were slow.** With a one-fin inverter and a one-fin
  select, the select node had 30 ps edges at ss. Fix: 2 and 3-fin inverters and
  select devices and a 2-fin buffer, for 17 ps there and 13 ps at the buffer; the
  switch gates stay at 8.4 ps. The cell's internal nodes before the NAND and NOR
  remain slower than the 12 ps held at the mux nodes.
- **Pad capacitance at ff with the ff codes (open).** 96.7 fF for 16 cells,
  from the off fingers seen through the bank (scratch run of blk_driver_cell
  with codes 25 and 34). The 90 fF rule applies at ss, where it is 44 fF.

## Lane bench

- **A grouped driver with no `cells` parameter gave a third of the drive.**
  The lane merges the cells of one mode into one instance with `cells=n`, and
  ngspice drops an instance parameter that the subcircuit does not declare. The
  behavioural driver had none, so the lane ran with three cells and 71 bits
  failed. Fix: the stand-in was made to scale with `cells`, and the lane bench
  refuses a `driver_cell` that declares no `cells` parameter.
- **Lane over its CPU budget.** With the clock path and latch tree on
  transistors and the mux and driver still behavioural, the lane took 886
  CPU-s at tt, about 9 us a device a Newton iteration over 65,000 iterations.
  Fix: the leaner serializer (360 devices fewer) and a 2 ps step limit, which
  gave the same eye as 1 ps (182.8 mV and 0.808 UI both) for 16% less time.
  The finished lane takes 450 CPU-s at tt.
- **Lane at ss fails with the tt codes (open).** 10 of 259 bits wrong and no
  open eye (lane bench at ss, zpu 47, zpd 54), while the tap check finds no
  mismatch at the mux outputs. The far-end crossings spread over about 20 ps,
  which fits the mux slot widths at ss (31.8 to 46.5 ps in blk_mux) and the
  weaker driver with tt codes. Listed in `signoff/pending` for the corners work.
