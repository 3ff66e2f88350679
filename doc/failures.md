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

- **Reset word outside the sequence.** The generator held 32 ones in reset and
  the 32:16 stage reset to zeros, so a lane whose window opened early compared
  a word that no PRBS7 contains. Fix: the word held in reset is the first PRBS7
  word after a register of all ones, and the 32:16 stage has no reset of its
  own, so every half word it sends after the logic leaves reset continues the
  sequence (tb_tura_ser32to16 and the cosimulation test check both).
- **Codes changed as the cells turned off.** The driver codes followed the
  stored codes as soon as the state left active, on the same word clock edge as
  the registered cell modes went to high impedance (found while writing the
  logic bench's check that codes only change with every cell off). Fix: the
  codes follow one word clock after the modes are off.
- **Wake straight after a failed recalibration.** The sequencer asks the
  register block to set the idle bit, which takes one word clock, and in that
  word clock idle looked clear with valid old codes, so the lane would have
  woken without the host (found by analysis). Fix: idle also waits while its own
  request is pending.
- **Icarus 13 read an unpacked array parameter as unsupported.** Fix: the
  preset reset values are one packed 64-bit constant, and no `unique case` or
  `inside` is used, so Verilator, Icarus and Yosys read the same source.
- **Checker locked on the idle level.** A word of zeros obeys every PRBS
  recurrence, so the checker locked on the zeros that the far end decides
  while the cells are off, then counted 10 errors when the data arrived after
  a wake (logic bench run through the lane model in a scratch build, then with
  the stand-in loopback). Fix: a word of zeros never counts as clean while the
  checker searches; no PRBS7, PRBS15 or PRBS31 word is all zeros. The unit test
  and the bench's wake case now check for it.
- **Trim search rounds only with comparator noise (open).** A decision at whole
  trim codes only brackets the threshold between two codes. The search ends
  with 8 decisions at each of those two codes and keeps the upper code when
  fewer than 8 of the 16 are ones, which picks the nearer code when the
  comparator's input noise is a few tenths of a step (7 and 8 of 8 runs at
  0.4 mV rms in the logic bench). With no noise the count ties and the lower
  code is kept, a residual of up to one step (1 mV) below the threshold.
- **The phase decision missed its half word clock.** The first phase search
  formed its next codes from `pd_cmp_i` through the vote counts, the compare
  and the code decoder, 458 ps in the constraints bench's RVT synthesis
  against the 240 ps left after the decision's input delay (-228 ps, no
  placement or repair). Fix: the search forms its next state for both
  decisions ahead and the decision only selects between them, and the
  comparator clock's budget after the falling edge went from 256 to 192 ps,
  which leaves the logic 320 ps. An SLVT synthesis of the same kind then gave
  +70 ps.
- **Phase code pins behind the state decode.** The pins chose between the
  trial and the stored codes on a compare of the state, whose one inverter
  drove 28 muxes: 307 ps against the 256 ps budget (RVT, -51 ps). Fix: a flop
  of its own, high exactly in the phase calibration state.
- **A half word clock for reset.** The negedge flop of the comparator clock
  took the synchronous reset, which leaves `rst_i` half a word clock from its
  256 ps input delay (-602 ps unbuffered at SLVT). Fix: the flop has no
  reset; it follows the decide flag, which reset clears, from the first
  falling edge on.
- **The detector stayed on the skew measure.** After the last search the
  select stayed at 2, found by the ngspice test of the phasecal top. Fix: the
  select returns to 3 (rest) when the phase calibration ends, and the unit
  test checks it.
- **Icarus refused a variable index into a struct member** ("Array/part index
  expressions must be constant here"), in the phase searches' state. Fix: the
  codes are copied into a local array, and a case writes the one being
  searched.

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
- **Setup and hold from another corner.** The latch-tree bench took each
  corner's Tc but the flop and latch setup and hold of blk_retime at tt. Fix:
  the bench includes the retime bench, whose runs time its fixtures at the
  bench's own corner, and adds a 16:8 capture fixture to the same runs.
- **s0 setup at ss 9.5 ps.** With setup and hold from the same corner (flop
  setup 11.4 ps at ss) and the three muxes on the streams, r reached the s0 flop
  9.5 ps before its setup time, against the 10 ps row (blk_latch_tree at ss).
  Fix: the s0 flop takes ck180 through a 3-fin pass gate held on, 2.7 ps later
  at ss and 2.0 ps at tt, for 12.5 ps at ss; every other margin stays above
  42 ps there. Two inverters would have added 8.3 ps at ss, and the pre mux's
  complement copy of s0, which settles 4.5 to 5.3 ps before its slot opens at
  ss, would then settle after it.
- **16:8 capture fixture too fast.** At 6.25 GHz the fixture's one-fin masters
  had 80 ps to settle, and at ss no setup up to 60 ps passed the 10% rule. Fix:
  the fixture clock stays low for 320 ps, as c1b does, for a setup of 60.8 ps
  at ss.
- **Dividers left their forced state before the first edge.** With only x, y
  and z set and every other node at 0 V under uic, the supplies and buffers
  charged at the start and c3 rose 60 ps before the first ck0 edge. Fix: every
  divider node, the clock buffers' inner nodes and the supplies start at their
  levels.
- **Fixture runs paid for the tree.** With the tree, muxes and logic in the
  same circuit, each 440 ps fixture run took about 42 s instead of 7 s. Fix:
  the fixture runs and the tree run are separate circuits, chosen by `.if` on a
  parameter.
- **Parameter initial condition on a missing node.** ngspice stops with ".ic
  syntax error" when an initial condition given by a parameter (`{vdd}`) names
  a node that does not exist, while a plain number only warns. The stand-ins of
  the latch-tree tests therefore carry every node that the benches set.
- **Start-up bench over its budget (open).** The 16 forced start states took
  716, 561 and 916 CPU-s of analysis at tt, ss and ff (blk_latch_tree_startup,
  schematic), against about 5 CPU-minutes a corner. Each state must carry the
  tree's own latency (997 ps from the launching c1 edge to s0 at tt), its
  start-up of 20 to 47 UI and a 24-bit check: 1.8 to 2.9 ns of the transistor
  tree, 40 ns for the 16 states at about 18 CPU-s a ns with a 10 ps step limit.
  The runs already stop as soon as the check passes. A cheaper bench would have
  to leave out states or transistors. Since the bench became a command that
  runs each state on its own, four at a time, it takes about four minutes of
  wall time a corner, but with the 5 ps step limit (Start-up bench, below) it
  still spends 665, 573 and 858 CPU-s at tt, ss and ff (run of 86d9505), so
  the CPU budget stays unmet.
- **CPU time of the benches that reset between runs.** ngspice starts
  its analysis time again at every reset, and cpu_seconds.py prints the last
  figure only, so blk_latch_tree shows its tree run (220 s of 312 s at tt) and
  blk_latch_tree_startup its last state (45 s of 716 s). Both decks print one
  line a run, which a sum over the lines would cover. Fix: cpu_seconds.py and the CI's CPU report add up every
  analysis-time line of a deck's log.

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
- **Faster slot openings slowed the bus.** With 8+8 NMOS and 10+10 PMOS opening
  stacks instead of 6+6 and 8+8, the bus edge at ss with doubled wires went from
  13.0 to 13.2 ps and the complement data setup from 1.7 to 0.4 ps, because each
  slot then opened while the one before it was still closing. Not kept. Larger
  closing devices (7 PMOS and 6 NMOS fins instead of 5 and 4) widen the gap
  instead and took 0.3 ps off the bus edge.
- **Narrower NMOS pass gates.** 3 NMOS and 8 PMOS fins took the bus rise at ss
  with doubled wires from 13.0 to 12.6 ps but the fall from 12.4 to 14.3 ps, so
  the 4 to 7 gates stay.
- **Three output stages missed mux_delay.** A 7-fin inverter on the bus followed
  by 18 and 44-fin stages brought every edge at ss with doubled wires under
  12 ps (bus 11.6 ps), but mux_delay rose from 48 to 54.5 ps against 50 ps.
  Dropped.
- **Complement source pulled along by the true bus.** With dcomp driven from
  dtrue by a 12-fin inverter, dtrue dips while it charges the true bus, and the
  dip reached the complement bus, whose edge went to 13.4 ps at ss with doubled
  wires. Fix: dcomp is as large as dtrue (17 and 17 fins).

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
- **Lane at ss failed with the tt codes.** 10 of 259 bits wrong and no
  open eye (lane bench at ss, zpu 47, zpd 54), while the tap check found no
  mismatch at the mux outputs. The far-end crossings spread over about 20 ps,
  which fits the mux slot widths at ss (31.8 to 46.5 ps in blk_mux) and the
  weaker driver with tt codes. Fix: the reworked mux (see the quarter-rate mux
  notes) and the codes and preset that the logic finds on the model at the
  same corner. The lane at ss then gave 0 errors (figures below).
- **Compared window opened on the first PRBS bit.** The lane compared from a
  fixed 4.4 ns. At tt the far end idled until 4.62 ns, so the window began on
  the first PRBS bit with no margin, and a start-up 16 UI later put a word from
  outside the sequence into the window. That run gave 5 errors, all in the
  first 8 bits, with the eye open after them. The logic repeats its reset word
  while reset is asserted, and a short lock tried first fired inside that word
  and gave 10 errors at tt. Fix: the bench decides every far-end bit at the eye
  centre from reset release on, and locks at the first bit from which 48
  consecutive bits obey x[n] = x[n-6] xor x[n-7] and are not all equal. The
  compared window starts 16 bits after the lock. A 32-bit word sent over and
  over obeys the recurrence on at most 31 bits in a row (27 for the reset word
  0x4f143040), and zeros, the idle level, obey it trivially, so a constant run
  never locks. The run stops 64 UI of start-up phase after the later idle end,
  which leaves 259 bits compared at the latest phase. With the fix the far end
  idled until 3.35 ns at tt, a word earlier than before, and the lock came at
  3.39 ns and the window at 4.01 ns. At ss the reset word's high half came
  first, the lock came at 3.09 ns and the window at 3.71 ns (lane bench,
  schematic, figures below).

  | Corner | Bits | Errors | Eye height | Eye width | CPU-s, with the model step |
  |---|---|---|---|---|---|
  | tt | 361 | 0 | 241.5 mV | 0.896 UI | 1374 |
  | ss | 369 | 0 | 227.1 mV | 0.915 UI | 868 |

- **c1 and cw drove no load at the logic.** The adc bridges that take c1 and cw
  into the logic draw no current, so the divider outputs saw nothing of the
  logic's clock pins. Fix: each carries the input of the logic's clock-tree
  root buffer, BUFx4_ASAP7_75t_R at 0.539 fF from the kit's RVT Liberty at tt,
  and one wire_c.

## Real-number model

- **Build took 4.5 minutes.** Verilator copies a function into every caller,
  and every parameter lookup called the folder reader, so the reader was
  copied dozens of times (8 MB of C++). Fix: the reader lives in a class,
  whose methods are compiled once; the lane model now builds in about 30 s.
- **Frame arrays as ports were as bad.** Unpacked arrays of 4096 reals on
  module ports became element-by-element copies. Fix: blocks pass one
  transaction object a frame.
- **Queues and dynamic arrays were slow.** A 32768-bit PRBS31 eye took 3.7 s,
  most of it in deque indexing inside the superposition and fold loops. Fix:
  fixed arrays for the response, the ring and the eye window (1.1 s).
- **Every block ran once at time 0.** Verilator evaluates `always @(count)` at
  start-up, so each block handled a frame of zeros with origin 0 and the eye
  was aligned against the wrong sent bits (256 mismatches in 508). Fix: each
  block ignores frame count 0.
- **Variables declared with a value inside a loop kept their first value.**
  Such variables are static in an `always` block, so the slot start of a mux
  frame was computed once. Fix: `automatic` on every such declaration.
- **An edge on a c1 falling edge stopped the model.** With round synthetic
  delays a main edge fell exactly on the driver's horizon, one grid step
  before the first sample not yet handed on, and the causality check counted
  the zero first point of the response as a contribution. Fix: the check and
  the sum start at the first non-zero point.
- **The first phase case ran on E1.** The phase model reads its plusargs at
  time 0, after the model testbench had already set the first case's errors,
  so the +6 ps I duty case gave E1's codes. Fix: each case sets its errors
  after the logic's reset.
- **Every row of the trim table read as garbled.** Verilator's `$sscanf`
  returns -1, not the count so far, when a trailing `%s` meets the end of the
  line, so the check for an eighth field refused good rows. Fix: the seven
  numbers are read alone, and a second read with `%s` counts only when it
  returns 8.

## Replica leg

- **Both legs in one instance.** The pull-up or pull-down leg is picked with
  `.if` on the `pullup` parameter, and the sign-off tool's schematic reader
  moved the `.if`, `.else` and `.endif` lines above the devices, so every
  instance got both legs and ngspice stopped on a duplicate device. Fix: the
  cell is included as it is (`[[cell]]` with `netlist` in
  `signoff/tura.toml`).
- **No operating point at ff.** The first half finger switched both of its
  unit fins, so with the finger off the node between them floated, and the
  operating point failed at ff and -40 C. Fix: the lower fin is held on and
  only the upper one is switched, which gives the same on resistance.
- **Replica 2.5% below the cell at ss.** With only its own leg, the replica
  read up to 2.47% below the cell (pull-down at code 0, link point) and 0.27%
  below near the ss code at the calibration point (blk_replica at ss). The
  cell's other leg, whose switch is off, leaks 1.1 to 1.6 uA into the half at
  125 C. Fix: the replica carries that switch too, held off, for a worst
  difference of 0.17% at ss.

## Phase monitor

- **A start-up crossing read as a half period.** The first bench read the
  first four output crossings after 320 ps, and one start state gave a
  crossing at 0.36 ns before its chain had settled, a half period of 12.6
  input periods (blk_monitor at tt). Fix: the bench reads the last three
  crossings of the run, which lie after every start state has settled.

- **Slow stages lost their held nodes at ff_hot.** All five stages were
  `divider_tspc`, which was sized for 320 ps phases, but stages 4 and 5 hold
  their nodes for 640 and 1280 ps. At ff, 125 C and 0.665 V with Np2 of the
  last stage at three sigma, x charged to about 150 mV, the stage changed
  state on both clock edges and the monitor divided by 16 (blk_monitor_held).
  Fix: stages 3 to 5 are `divider_static`, a master-slave flop with clocked
  keepers and q inverted back to its input. Stage 3 is included because the
  word-clock divider, the same cell on 320 ps phases, already drifts 71 mV
  at ff_hot.
- **The first static stage recovered slowly from its clock edges.** With
  one-fin rvt keepers and a one-fin master inverter, m was still 59 mV off
  its rail 60 ps after the rising edge and s 49 mV after the falling edge
  (blk_monitor_held at ss_fast_rc, with or without a shifted device). The
  slave pass gate dumps the charge of s onto mb, which leans on the master
  keeper, and the local clocks couple into both nodes. Fix: two-fin lvt
  keepers and a two-fin master inverter, for 36 mV and 24 mV.
- **A held bench without clock edges printed a pass.** The divider held
  bench, run around stand-ins with its clock source stopped, exited normally
  with 0 failures and 0 mV on every held node, because a failed measure keeps
  its old value and the droop figures start at zero. A missing node went the
  same way. Fix: in all three held benches every measure starts from a value
  that cannot occur and is checked, every waveform is checked for its length,
  and the bench stops with an error otherwise.
- **A stage toggling on both edges passed its first period.** The held
  benches looked for a q crossing only from 60 ps after the falling edge, so
  a stand-in whose q moved 20 ps after that edge was caught one period late,
  by the missing toggle. Fix: the monitor and divider held benches read q
  from the falling edge on.
- **x of stage 2 settles late at ss with the divider keeper (open).** The
  keeper on x of `divider_tspc` puts one more gate fin on y, so after a
  rising edge that finds x high, Nn1 starts to pull x down about 1 ps later.
  30 ps into the 160 ps high phase x was then 83.9 mV above ground (86.9 mV
  with Np2 shifted) where it had been 42.7 mV, and blk_monitor_held at
  ss_fast_rc, the locked ss for this bench, holds that reading to 60 mV. x is
  driven in that phase and is at 5.8 mV 40 ps after the edge, and the stage
  divides. Not mended yet.
- **A static stage 2 settled too slowly.** With stage 2 made a
  `divider_static` like stages 3 to 5, the monitor still divided by 32 at
  ss_cold (halves 15.975 to 16.025 input periods), but the static stage does
  not recover from a clock edge within 30 ps. At ss_fast_rc s was 138.0 mV
  below the supply 30 ps after the falling edge and m 98.1 mV above ground
  30 ps after the rising edge, in the nominal copy as in the shifted ones
  (blk_monitor_held with static stage 2 copies, schematic). Its keepers are
  sized to bring m within 40 mV of its rail 60 ps after an edge, which suits
  stages that hold for 320 ps or more. Not kept.
- **x of stage 2 settles late at ss with the divider keeper (mended).** Fix:
  stages 1 and 2 of the monitor are `divider_tspc_monitor`, the same cell as
  `divider_tspc` with Nn1 as two rvt fins, so x falls sooner once z rises. At
  ss_fast_rc x is now 30.1 mV from ground 30 ps into the phase with Np2
  shifted (29.0 mV nominal). Two lvt fins brought x down to 8.9 mV, but they
  turn Nn2 off before y has fully discharged, and at ff_hot y held low then
  sat 53.2 mV from ground with Np3 shifted (39.6 mV nominal), so they were not
  kept. With the rvt fins that reading is 36.0 mV. The clock input is
  unchanged, so stage 1 loads the bench phase as before, and the lane's
  `divider_tspc` keeps its one-fin Nn1 (blk_monitor_held, schematic).

## Calibration comparator

- **Kickback set a 5.9 mV offset.** In the first cut the tail fell from 0.4 V
  to 40 mV when clk rose and kicked gp by 55 mV through the pair's gate
  capacitance. gp and gn are fed through different source resistances (400 ohm
  and 1 kohm) and the trim nodes sat on different networks, so the kicks
  differed by up to 8 mV during the decision. Fix: 20 fF on each pair gate and
  the same network and capacitance on both trim nodes, for 0.03 mV at tt.
- **Trim common mode moved with the code.** One ladder on trimn against a fixed
  trimp moved the trim pair's common mode by half the trim swing, so the trim
  gain changed along the range. Fix: two ladders that move in opposite
  directions. The complementary one ends on vdd, which adds one LSB, so code 64
  is zero trim and the common mode stays at vdd/2.
- **A one-sided input sweep distorted the range.** Sweeping inp against a fixed
  inn moved the input pair's common mode with the input and gave trip points of
  +35 and -85 mV at the two ends. Fix: the bench moves both inputs by half the
  differential input, about vdd/2.
- **The MSB carry step nearly vanished.** Eight-fin ladder inverters (730 ohm)
  against 40 kohm legs made the step from code 63 to 64 0.13 of the others at
  tt and negative at ss (DC sweep of the ladders). Fix: 16 and 22 fin
  inverters, leg resistors of 2R less the inverter's on resistance at tt, and
  rtrim of 40 kohm, which keep every step within 8% of the mean at every corner.
- **Trim gain sagged with small trim-node capacitors.** With 2 fF on trimp and
  trimn the tail kick pulled the trim pair's gates down further than the input
  pair's, and the step fell from about 0.9 to 0.61 mV at tt and moved over
  corners. Fix: 10 fF on each trim node, the input pair's capacitance per fin.
- **Timestep too small at the clock buffer input.** With a 10 ps step limit the
  transient stopped at a clock edge at ff, and with 5 ps it still stopped once
  in eight mismatch seeds at ff. Fix: a 5 ps limit and 2 fF of route on the
  buffer input, after which all benches and seeds ran at every corner. A 1 ps
  run at ff gave the same figures within 0.5% on the trim and 12 uV on the
  offsets.
- **A repeated decision was timed on the next cycle.** The first leg-step
  decision matched the last decision of the search before it, so the outputs
  did not move and the measure found the next cycle (1350 ps). Fix: only
  decisions that follow an opposite one are timed.
- **Energy per decision came out negative at ss.** The ladder current taken
  from the operating point with the clock low was larger than the average while
  firing at 125 C, because leakage differs between the two states. Fix: the
  bench prints the average power while firing and the static current apart.

- **Timestep too small at ick again, at ff with slow passives.** The transient
  stopped at 12.95 ns, 47 ps after a rising clock edge, just as the latch
  began to regenerate. ngspice names the first node that has not converged,
  and `ick` is the first node of the deck that no source holds, so the name
  pointed away from the cause. The cause was a 5 ps step into the
  regeneration, which takes a few ps at ff, after which Newton's method never
  converged at any smaller step. The 2 fF on `ick`, the earlier fix, did not
  prevent it. Gear integration removed the ringing of `ick` after each edge
  but stopped at ff instead. Fix: a dummy source with step breakpoints every 5
  ps from 20 to 80 ps after each rising edge, so each decision is crossed in
  steps of 2 ps or less, for about 21% more Newton iterations, with the trim,
  range, decision and power figures within 1% at tt, ss and ff. A 1 ps step
  limit also ran but took two to four times the CPU time.

## Model bench

- **Calibration point read too early.** The leg sweep reads each code at the
  link point and then moves the pads to the calibration point. With 56 ps
  between the pad move and the reading, r_cal sat 0.055% off a reading taken
  after a full 400 ps hold (model bench at tt). Fix: 96 ps at the calibration
  point, for 0.027%, about a twentieth of a code step.
- **Coarse steps in the leg sweep.** A 40 ps step limit misread r_cal by up
  to 2.4% at tt, because the steps grew again before the legs had settled at
  the calibration point. Fix: a 10 ps limit (20 ps still moved the legs by
  0.04%).
- **Channel step short of its DC level.** The far-end step was still 1.6%
  below the resistive divider at 4 ns, because the skin-effect branches of the
  ladder hold time constants of several ns. Fix: the DC check reads a second,
  60 ns run with a coarse step, where the step settles within 0.001%; the file
  keeps the first 4 ns.
- **Replica sweep too slow.** Four replica instances (each leg with the half
  finger off and on) took the tt leg sweep from 24 to 50 CPU-s. Fix: two
  replicas, with the half finger switched on for the last 100 ps of every
  code, for 41 CPU-s and the same half-finger weight within 0.001 of a code.
- **Deck runs shared between benches.** The lane and driver benches copied
  the outputs of characterisation decks that another bench had simulated in
  the same sign-off run, from a store in the run's output folder keyed on the
  deck text and the files it includes. In the run of 86d9505 the lane's edge
  deck at tt came from the driver bench's folder, so a lane figure rested on a
  simulation made outside the lane's own folder. Fix: the store is gone, and
  every bench simulates each deck it reads in its own folder. Each lane and
  driver run in a sign-off run now pays for its whole model step (108 to
  166 CPU-s at tt in the runs below). To win part of it back, the model step
  ends the comparator deck after its trim figures, because nothing it reads
  comes later (34 against 53 CPU-s at tt, each deck run alone, the same trim
  figures). A bench run on its own never found anything to copy, so the runs
  below show only the shorter comparator deck. Every figure of the lane and
  driver benches at tt stayed the same to the last digit (lane bench and
  driver bench, schematic).

  | Bench at tt | Runs | Before, cpu_s (model step) | After, cpu_s (model step) |
  |---|---|---|---|
  | lane | one after another, 2 workers | 752.3 (166.0) | 716.7 (123.7) |
  | lane | side by side, 1 worker each | 682.2 (121.4) | 655.5 (108.4) |
  | driver | one after another, 2 workers | 216.5 | 288.7 |
  | driver | side by side, 1 worker each | 261.0 | 257.6 |

  The machine was shared with other work throughout, and its load rose from
  about 5 to 7 between the sequential driver runs, which is why the driver's
  CPU time went up there. The side-by-side pairs saw the same load.

## Logic flow

Figures here come from the stock OpenROAD flow on the asap7 Liberty (SS 0.63 V
100 C and FF 0.77 V 0 C), not from transistor runs.

- **Hold repair ran out of buffers.** The word clock inputs had 0 ps of early
  delay from the ideal clock edge, while the registers sit behind the built
  tree, so the input paths missed hold by up to 76 ps. Repair after CTS put in
  831 hold buffers and stopped at the flow's buffer limit (RSZ-0060) with
  -30 ps left. Fix: the budgets of the word clock ports count
  from the mean clock arrival at our registers, and the SDC is read again once
  the tree is built, before the repair.
- **The checker's error count missed the word clock by about 590 ps.** With
  RVT cells only, the path from the expected word through the 32-bit count of
  differing bits into the saturating 16-bit counter took about 1.86 ns at the
  slow corner, against a 1.28 ns word clock, and repair after the floorplan
  left -589 ps. Fix: LVT and SLVT cells for synthesis and repair (the kit's
  `ASAP7_USE_VT`), which left -16 ps after the floorplan and closed after the
  tree was built.

- **The flow took about 26 minutes, 15 of them in detailed routing.** With
  three threshold flavours every step read the Liberty of all three at each
  corner, the global router put more than half of the signal wiring on M2,
  where the detailed router then spent its first passes on end-of-line
  spacing, and the detailed router repeated the pin access analysis of global
  routing. Fix:
  SLVT cells only, 85% of M2 held back from the global router, three threads,
  and the detailed router takes its access points from global routing. The
  bench now takes about 11 minutes (685 s and 1393 CPU-s in run 12). Each run
  below is one whole flow on a machine shared with other jobs, so the wall time
  of one setting varies by about 15%. Runs 2 to 4 each change run 1, and every
  later run adds its change to the one before it. Slacks are from the
  extracted layout, and every finished run left 0 routing violations.

  | Run | Change | Wall | CPU | Setup slow, fast | Hold slow, fast | First routing pass | Kept |
  |---|---|---|---|---|---|---|---|
  | 1 | stock settings, RVT, LVT and SLVT cells, two threads | 1781 s | 2849 s | 26.2, 156.8 ps | 19.5, 13.5 ps | 606 violations | |
  | 2 | `PLACE_DENSITY` 0.52 | not finished | | | | 791 violations | no |
  | 3 | LVT cells only | not finished | | error count -158 ps after the floorplan | | | no |
  | 4 | SLVT cells only | 1209 s | 1999 s | 56.9, 178.7 ps | 19.8, 8.5 ps | 814 violations | yes |
  | 5 | 15% of M2 left to the global router | 1104 s | 1816 s | 59.5, 181.1 ps | 18.9, 7.6 ps | 599 violations | yes |
  | 6 | three threads | 935 s | 1883 s | 59.5, 181.1 ps | 18.9, 7.6 ps | 599 violations | yes |
  | 7 | pin access from global routing (`-no_pin_access`) | 673 s | 1397 s | 59.5, 181.1 ps | 18.9, 7.6 ps | 599 violations | yes |
  | 8 | run 6 again, on the tree merged with main | 763 s | 1550 s | 59.5, 181.1 ps | 18.9, 7.6 ps | 599 violations | |
  | 9 | run 7 again, on the merged tree | 646 s | 1281 s | 59.5, 181.1 ps | 18.9, 7.6 ps | 599 violations | yes |
  | 10 | handoff setup and hold from `blk_latch_tree`, and no repair after global routing (`SKIP_INCREMENTAL_REPAIR`) | 700 s | 1414 s | 32.1, 168.5 ps | 19.0, 7.5 ps | 589 violations | SDC only |
  | 11 | no metrics reports in the steps (`SKIP_REPORT_METRICS`), and the two timing sessions side by side | 693 s | 1427 s | 59.5, 168.5 ps | 18.9, 7.6 ps | 599 violations | sessions only |
  | 12 | run 9 with the new SDC and the side by side sessions, through `make flow` | 685 s | 1393 s | 59.5, 168.5 ps | 18.9, 7.6 ps | 599 violations | yes |
  | 13 | routing on M2 to M5 only (`MAX_ROUTING_LAYER`) | 670 s | 1373 s | 54.4, 168.0 ps | 21.5, 9.4 ps | 564 violations | no |

  Skipping the repair after global routing saved about 35 s there but cost
  27 ps of setup slack at the slow corner, and the whole run was no faster.
  Without the metrics reports only the final report was faster (about 9 s),
  and the flow's own power figures are lost, so it was dropped. The side by
  side timing sessions cut the time after the flow from 11 to 17 s to 8 or 9 s.
  Routing on M2 to M5 left detailed routing as long as before (319 s against
  317 s in run 12). Synthesis for area (`ABC_AREA`) was tried on its own and
  gave 3717 cells against 3595, so it was not run through the flow.

## Driver bench

- **No held tap state with the phases running.** The three muxes share the
  four streams, so main and post always carry neighbouring bits of one
  stream, and main and post data can only disagree in an alternating pattern
  that never settles. Fix: the held deck stops the bench phases inside slot 1,
  where each mux passes one stream (main s1, pre s2, post s0), and every tap
  state becomes a DC operating point through the real muxes.
- **Slow operating points, and none at ff.** Newton alone fails on the held
  deck, and dynamic gmin stepping took about 2,500 iterations (10 to 20 CPU-s)
  for each operating point. Source stepping took about 180 at tt and ss but
  failed at ff, where a single cell's operating point also ends with a NaN on
  a finger node. ngspice's transient op (`optran`) converged at ff, but only as
  the first analysis of a deck: started from an earlier analysis it ran to NaN
  at ff with a 10 ps step, and with a 5 ps step on the fifth. Fix: the levels
  come from one transient from zero that holds the four tap states in turn,
  and each preset's impedance from a deck of its own whose only analysis is
  the ac behind a 1 ns transient op with a 5 ps step (about 500 iterations).
  Both give the levels of gmin stepping within 1 uV.
- **Zout above 55 ohm in a run with six tap cells (open).** In a run the tap
  cells drive against the main cells, so their legs carry more than the VDD/4
  of the link and their small-signal resistance rises. With pre 2 and post 4
  (or pre 3 and post 3) the driver shows 55.05 ohm at ss and 54.48 ohm at tt,
  against 50.6 to 50.7 ohm for an isolated bit (driver bench, schematic, model
  codes). Return loss stays at 11.54 dB at ss, so no row fails. The zout row
  judges the calibrated legs at the link point, not the presets.
- **A coarse step in the level run never settles.** With a 20 ps step limit
  the pad of a held run still moved 0.27 mV in the last 100 ps of its hold
  at tt, against the 0.1 mV that the settling check allows, while 5 ps and
  10 ps gave the same levels within 0.1 mV. Fix: the level run uses a 10 ps
  step.

- **Level run unsettled at ss after the mux rework.** With the level run at a
  10 ps step, the pad of the held isolated_high state at ss moved 0.11 mV in
  the last 100 ps before its reading (0.33418 V to 0.33407 V) in the whole
  sign-off run, against the 0.1 mV of the settling check, and the driver bench
  stopped at ss. The 10 ps step had been checked before the mux output stage
  was reworked. Fix: the level run is back at a 5 ps step, which settles at
  ss (swing 0.669 Vppd, return loss 11.54 dB, 329 CPU-s on a loaded machine).

- **The bench timed out in the whole sign-off run.** Once the detector gain
  and the phase trims joined its model step, the bench cost 1417 CPU-s at tt
  (schematic, `signoff sim` on 0f3387b, every row met: 5.881 dB of
  de-emphasis). Its decks run in a niced pool, so in a whole sign-off run
  they wait behind the single runs of other benches, and the bench had not
  finished at tt or ss after its 20-minute time-out. The post-cell fault
  then had no run without it to compare with, and CI failed. Fix: a
  60-minute time-out.

## Doubled wire loads

- **Mux output edge over 12 ps at ss (open).** Each mux output drives the pin
  inverters of all 16 driver cells, and every cell puts one `wire_c` stub on
  it, so the output load grows by 2.4 fF when `wire_c` doubles. In `blk_mux` at
  ss (schematic) the slowest 20-80% edge goes from 11.66 ps to 13.30 ps against
  the 12 ps of mux_edge. The output edge goes from 10.59 ps to 13.30 ps, and
  the slowest internal node, with its own doubled stub, from 11.66 ps to
  12.46 ps, so both miss.
  The other mux rows hold: mux_delay rises from 44.4 ps to 48.7 ps (limit
  50 ps), the slots stay within 38.96 to 40.99 ps and the skew is 0.37 ps. The
  complement data setup of the mux, which no row judges, falls from 4.4 ps to
  1.7 ps. Fix: not made. A stronger mux output stage or a buffer per group of
  driver cells would restore the edge, and it must then be checked against
  mux_delay, which keeps only 1.3 ps at doubled wires.
- **Mux output edge over 12 ps at ss (fixed).** The bus edge is set by the data
  inverter and the pass gate in series, charging about 2.7 fF at ss with doubled
  wires. Of that, 1.9 fF is the four pass gates (AC run of the bus at ss), and
  each fin of the mid inverter adds 0.04 fF, so the mid stage could not grow with
  the output stage. Fix in mux_4to1: sb drives only dtrue and dcomp is driven
  from dtrue, so both bus sources are 17+17-fin inverters while each s pin keeps
  11 fins. The mid inverters have 5 and 7 fins, the output stage 20 and 24
  instead of 16 and 18, and the slot pulses close through 7 and 6-fin devices
  instead of 5 and 4. blk_mux on the schematic, before and after:

  | Corner | mux_edge (ps) | mux_delay (ps) | Slots (ps) | mux_skew (ps) | Data setup (ps) | Mux supply (uA) |
  |---|---|---|---|---|---|---|
  | ss, doubled wires | 13.30, 11.59 | 48.71, 48.27 | 38.96 to 40.99, 38.60 to 41.36 | 0.37, 0.99 | 1.73, 5.89 | 586, 619 |
  | ss | 11.66, 10.96 | 44.42, 44.61 | 39.36 to 40.61, 38.82 to 41.15 | 0.17, 0.92 | 4.38, 8.15 | 526, 572 |
  | tt | 8.56, 8.32 | 34.25, 34.45 | 39.59 to 40.43, 39.34 to 40.64 | 0.21, 0.51 | 12.95, 15.76 | 551, 608 |
  | ff | 6.86, 7.03 | 27.74, 27.93 | 39.66 to 40.37, 39.49 to 40.50 | 0.18, 0.37 | 18.36, 20.52 | 533, 551 |

  At ss with doubled wires the slowest nodes are now the complement bus
  (11.59 ps), the mid inverters and sb (both 11.3 ps), so what margin is left is
  spread along the path. The larger closing devices slow the bench's clock
  phases from 8.6 to 9.1 ps there. blk_taps gives a tap spacing error of
  1.235 ps at ss (1.165 ps before), 1.301 ps at ss with doubled wires (1.234 ps)
  and 1.125 ps at tt (1.064 ps). In blk_latch_tree at ss the smallest timing
  margin goes from 12.54 to 12.32 ps, and the phase buffers draw 209 uA instead
  of 198 uA. In the whole sign-off run after the change the lane at ss sent 329
  PRBS7 bits without error with a 224.9 mV, 0.906 UI eye and 0.242 pJ/bit, and
  energy at tt rose from 0.263 to 0.265 pJ/bit (schematic). The mux supply at tt grew by 57 uA,
  about 1.6 fJ/bit against the lane's 0.263 pJ/bit.

- **Timing margin at ss under 10 ps with doubled wires (fixed).** In the
  doubled-wire run (`make wires2x`, schematic) the model bench's latch-tree
  deck gives an s0 setup margin of 3.4 ps at ss, against 12.3 ps at the locked
  wire loads, so timing_margin misses its 10 ps there. r reaches the s0 retime
  flop later while ck180, already delayed by the held-on pass gate, moves
  less. Every other margin of the deck stays above 39 ps.

  A later clock on the s0 flop was ruled out first. In the tree run of the
  latch-tree deck with its waveforms written out (ss, doubled wires, muxes on
  7 fF) the pre mux's copies of s0 settled only 0.71 ps before
  the pulse that opens them, while s1 to s3 kept 6.2 to 7.2 ps. The mux bench
  shows 5.9 ps because it clocks its s0 flop from k180 directly, without the
  pass gate. So the time had to come out of Tc and the flop's setup.

  Tc spread from 53.5 to 66.2 ps, and the late r edges were all those that wait
  for c3 in the 8:4 select. c3 comes one inverter after c3b in the divider
  (4 to 6 ps later at ss), and on that edge one clocked inverter of the select
  turns on while the other, still driving sel, turns off, so the two pull
  against each other. The flop's setup was 13.7 ps.

  Fix: the select devices of serializer_2to1 have 6 fins instead of 3 and its
  output inverter 8 instead of 4, and the master pass gate of retime_flop has
  4 slvt fins instead of 2 lvt fins, with a 4-fin mf inverter instead of 3.
  We tried three versions in that tree run at ss with doubled wires
  (schematic), with the flop's setup taken from the retime fixture at the same
  corner:

  | Version | Tc max (ps) | Flop setup (ps) | s0 setup margin (ps) | s0 data setup in the pre mux (ps) |
  |---|---|---|---|---|
  | Before | 66.18 | 13.73 | 3.45 | 0.71 |
  | Select 5 fins, output 6 | 62.19 | 13.73 | 7.44 | 1.43 |
  | Select 5 fins, output 6, wider flop master | 63.96 | 8.43 | 10.97 | 2.49 |
  | Select 6 fins, output 8, wider flop master | 62.74 | 8.43 | 12.18 | 2.49 |

  The wider master loads r, which cost 1.8 ps of Tc, and the stronger output
  inverter took most of it back. The flop's hold rose from 6.1 to 9.1 ps and
  its clock-to-q fell from 23.3 to 22.6 ps. blk_latch_tree with the last
  version, before and after:

  | Corner | timing_margin (ps) | Smallest margin after | Latch tree supply after (uA) |
  |---|---|---|---|
  | ss, doubled wires | 3.45, 12.18 | s0 setup | 150 |
  | ss | 12.32, 18.41 | s0 setup | 129 |
  | tt | 30.1, 30.32 | s2 hold | 128 |
  | ff | 25.9, 23.96 | s2 hold | 143 |

  At ss with doubled wires the latch tree drew 123 uA and the divider 102 uA
  before, and 150 uA and 108 uA after, because the larger select devices sit
  on c1, c1b, c3 and c3b.

  The model bench gives the same timing_margin at ss, 18.41 ps at the locked
  loads and 12.18 ps with doubled wires (514 and 576 CPU-s). The mux rows do
  not move (blk_mux, schematic, new cells with the bench as it was):

  | Corner | mux_edge (ps) | mux_delay (ps) | Slots (ps) | mux_skew (ps) | Data setup (ps) |
  |---|---|---|---|---|---|
  | ss, doubled wires | 11.59 | 48.26 | 38.60 to 41.36 | 0.99 | 6.77 |
  | ss | 10.96 | 44.61 | 38.83 to 41.14 | 0.91 | 8.91 |
  | tt | 8.32 | 34.45 | 39.34 to 40.65 | 0.51 | 16.14 |

  blk_taps gives a tap spacing error of 1.235 ps at ss, 1.299 ps at ss with
  doubled wires and 1.125 ps at tt. The lane at ss sent 329 PRBS7 bits
  without error with a 225.0 mV, 0.906 UI eye and 0.243 pJ/bit (880 CPU-s),
  against 224.9 mV, 0.906 UI and 0.242 pJ/bit before. blk_latch_tree_startup
  at ss still puts every stream bit in order from all 16 start states, with a
  spread of 27 UI (496 CPU-s). Note that the mux bench's data setup still
  leaves out the pass gate on the s0 clock, and that the pre mux's copies of
  s0 settle 2.49 ps before their pulse in the tree run at ss with doubled
  wires and 5.34 ps at ss (4.67 ps before), against 7 to 10 ps for the other
  streams. No row judges it.

- **Data setup of s0 in the pre mux under 5 ps with doubled wires (fixed).**
  With its s0 flop clocked through the latch tree's held-on pass gate, as in
  the lane, blk_mux gives the pre mux 5.10 ps of data setup on s0 at ss and
  2.40 ps at ss with doubled wires (9.29 ps at ss with the flop on k180
  directly, as the bench had it), so row mux_setup misses its 5 ps there. The
  pre mux uses s0 one slot after the s0 flop is clocked, and behind the pass
  gate that clock comes 3.1 ps later with a slower edge. At ss with doubled
  wires s0 crossed mid-rail 22.0 ps (rising) and 24.3 ps (falling) after k180,
  against 17.9 ps for s1 after k270. The falling edge is the slower one
  because s then rises through the slave's PMOS, which waits for clkb. A
  faster s0 clock alone would not do, since the latch tree's s0 setup margin
  keeps only 1.8 ps over its 10 ps there (timing_margin 11.81 ps in the
  doubled-wire run of 86d9505).

  We tried these versions in copies of the blk_mux deck at ss with doubled
  wires, with the flop's setup and clock-to-q from copies of blk_retime at the
  same corner (schematic). The s0 clock delay is from k180 to the flop's clock
  pin at mid-rail.

  | Version | Flop setup (ps) | Flop clock-to-q (ps) | s0 clock delay (ps) | Pre mux, s0 (ps) | Pre mux, s1 to s3 (ps) |
  |---|---|---|---|---|---|
  | Before | 8.43 | 22.63 | 3.1 | 2.40 | 6.78 to 7.70 |
  | q inverter 9 fins instead of 6 | 8.07 | 22.25 | | 2.73 | 7.16 to 8.13 |
  | clkb inverter 5 fins instead of 3 | 8.07 | 21.95 | | 2.70 | 7.69 to 8.64 |
  | q 9, clkb 5, mf inverter 6 | 7.19 | 20.54 | 3.63 | 4.14 | 9.34 to 10.22 |
  | the same, master pass gate 6 | 6.11 | 20.76 | 3.62 | 3.91 | 9.20 to 10.06 |
  | q 9, clkb 5, mf 6, pass gate 5 | 7.19 | 20.54 | 2.52 | 5.32 | 9.34 to 10.46 |
  | q 9, clkb 5, mf 6, pass gate 7 | 7.19 | 20.54 | 2.03 | 5.64 | 9.35 to 10.46 |
  | q 9, clkb 5, mf 7, slave PMOS 5 | 6.31 | 19.09 | 3.63 | 5.66 | 10.83 to 11.62 |
  | q 9, clkb 5, mf 7, slave PMOS 5, pass gate 5 | 6.31 | 19.09 | 2.51 | 6.94 | 10.83 to 11.74 |

  A larger q inverter alone gains little, because it loads s and the mf
  inverter behind it. The 7-fin pass gate put more junction on k180, which
  took the shortest slot to 37.90 ps and mux_delay to 49.05 ps at ss with
  doubled wires. Fix: the last version. retime_flop has a 9-fin q inverter,
  a 7-fin mf inverter, a 5-fin clkb inverter and a 5-fin slave PMOS (the
  slave NMOS stays at 3 fins), and the held-on pass gate has 5 fins instead
  of 3. blk_mux before and after, with the pass gate in the bench both times
  (schematic), in ps:

  | Corner | Pre mux, s0 | Pre mux, s1 to s3 | Main mux | Post mux | Hold | Slots | mux_edge | mux_skew | mux_delay |
  |---|---|---|---|---|---|---|---|---|---|
  | ss, doubled wires | 2.40, 6.94 | 6.78 to 7.70, 10.83 to 11.74 | 42.99, 47.50 | 82.47, 86.95 | 20.59, 18.01 | 38.31 to 41.53, 38.12 to 41.62 | 11.62, 11.68 | 1.03, 1.11 | 48.53, 48.83 |
  | ss | 5.10, 8.89 | 8.92 to 9.95, 12.40 to 13.45 | 45.64, 49.47 | 85.16, 88.90 | 19.32, 17.05 | 38.61 to 41.28, 38.44 to 41.35 | 10.97, 10.99 | 0.94, 0.99 | 44.81, 45.10 |
  | tt | 13.53, 15.90 | 16.14 to 16.89, 18.58 to 19.59 | 53.88, 56.43 | 93.45, 95.82 | 15.47, 13.33 | 39.24 to 40.76, 39.12 to 40.87 | 8.33, 8.34 | 0.50, 0.53 | 34.59, 34.82 |
  | ff | 18.81, 20.23 | 20.97 to 21.42, 22.25 to 22.84 | 59.10, 60.58 | 98.80, 100.22 | 12.75, 10.76 | 39.42 to 40.59, 39.35 to 40.68 | 7.03, 7.02 | 0.37, 0.41 | 28.03, 28.21 |

  The main and post columns give the smallest setup of the four streams, and
  the hold column the smallest hold at any mux (at the post mux, which uses a
  stream in the slot just before it changes). No row judges the hold, and the
  faster flop takes 2 ps of it at ff. In blk_latch_tree the timing margin is
  31.51, 19.26 and 25.13 ps at tt, ss and ff and 13.23 ps at ss with doubled
  wires, against 30.33, 18.03, 23.96 and 11.81 ps for timing_margin in the
  sign-off and doubled-wire runs of 86d9505. The smallest margin is s0 setup at ss and s2 hold at tt and ff.
  The flop's setup and clock-to-q from the same runs are 3.67 and 13.24 ps at
  tt, 5.44 and 17.82 ps at ss and 3.12 and 10.16 ps at ff, and the pass gate
  delays the s0 clock by 1.76, 2.28 and 1.43 ps there.

## Impedance calibration

- **Cosimulation outputs out of order above 32 bits.** The first zcal top
  drove a 50-bit output vector (replica codes, trim, driver codes and status).
  In ngspice its lines came out in the wrong places: a driver code bit
  toggled during the offset search, and seed 1 at tt read as a failed
  calibration with a time-out. Fix: the output vector is 32 bits (the pull-up
  half finger shares the select line, which it equals), and the logic prints
  its outcome and stored codes into the log, which the bench checks against
  the lines.
- **zcal over its CPU budget.** With the 16 driver cells in the calibration
  transient and the logic at the word rate, one seed took 163 CPU-s at tt
  (131 ns, 28,000 steps, nine tenths of it device evaluation), against about
  100 in the plan. Fix: the driver cells get a short run of their own on the
  codes found, and the logic runs at twice the word rate, so the comparator
  fires every 1280 ps as in its block bench. A seed takes about 31 CPU-s at
  tt, and seed 1 at the word rate and at a 1 ps step gave the same codes.
- **The replica fault stops the model bench.** With the replica's two
  largest fingers on swapped code bits, the model bench at tt stopped on the
  model's check that a leg falls from code 63 to 64, so `zout_model` got no
  value and the fault was not caught there (497 CPU-s). Fix: the fault is
  aimed at row `zout` on the zcal bench, where the same patch gives 41.98 to
  42.40 ohm at tt on every seed (279 CPU-s).
- **A seed's time step collapsed under the replica fault.** In a whole
  run at 87f6c55 the replica fault's zcal run at ff stopped on seed 5
  ("Timestep too small" at 11.06 ns of 59.3 ns, under the 5 ps step limit),
  so the bench exited 1 and `zout` got no value, although the other seven
  seeds read 38.56 ohm on the pull-down. The fault was counted as not
  caught. The same deck with a 2 ps limit finished (63 CPU-s against 29 for
  a seed at 5 ps). Fix: a seed whose step collapses runs again from the
  start at a 2 ps limit in its own folder, and the bench prints each seed's
  limit. A seed that collapses at 2 ps too still fails the bench.


## Start-up bench

- **Where the time goes.** Every state is simulated until its first ordered
  bit plus the 24-bit window. The first ordered bits are 20 to 47 UI after the
  first ck0 edge, the same at tt, ss and ff, so a state covers 1.9 to 2.9 ns
  of the tree and the 16 states about 40 ns. A state has no slow start:
  state 6 at tt took 227 Newton iterations in its first 0.1 ns and about
  1,650 a ns after that, at 350 accepted steps a ns, and 89% of its analysis
  time went to device evaluation. The order loop (the meas calls and the 16
  alignments at each 4-bit stop) costs next to nothing. The CPU time
  therefore follows the simulated span, and the span is set by the check.
- **Analysis time is elapsed time.** ngspice-45 takes "Total analysis time"
  from the wall clock. A 0.3 ns run of state 6 that shared its core with a
  busy loop reported 8.6 s for 4.3 s of user CPU. cpu_seconds.py adds up
  these lines, so the 783, 639 and 990 s of the last whole run include the
  waits of a loaded CI machine. States 5 and 6 at tt took 32 and 27 s in a
  run of their own against 68 and 42 s there. cpu_seconds.py was not changed.
- **Step settings tried on state 6 at tt (schematic).** Each setting was
  compared with a 1 ps step limit on the crossing times of s0 to s3, c1 and
  cw over the whole run. The 10 ps limit never binds, so a coarser limit
  changes nothing. XSPICE lowers trtol to 1, and giving back the usual 7
  (`xtrtol=7`) took fewer steps but more iterations and moved c1 and cw
  further from the 1 ps run. KLU took the same steps with a faster factor and
  solve, but it can't set `.ic` on a node without a matrix element, and with
  the stand-ins of the bench's tests the transient aborted. The four phases
  as behavioural sources of the same trapezoid, which set no breakpoints,
  stopped with "Timestep too small" at 0.28 ns. None of these is used.

  | Setting | Accepted steps | Rejected steps | Iterations | Analysis s | Worst shift against 1 ps (streams, c1, cw) | First ordered bit |
  |---|---|---|---|---|---|---|
  | 10 ps limit (as run) | 676 | 65 | 3,216 | 27 to 32 | 1.8, 4.6, 6.0 ps | 20 |
  | 20 ps limit | 676 | 65 | 3,216 | 27 | as run | 20 |
  | `nobreak` | 676 | 65 | 3,216 | 35 | as run | 20 |
  | `xtrtol=7` | 497 | 15 | 3,989 | 28 | 2.4, 7.3, 10.0 ps | 20 |
  | KLU | 676 | 65 | 3,217 | 27 | as run | 20 |
  | 1 ps limit | 2,274 | 1 | 7,564 | 66 | reference | 20 |

  Analysis seconds of the same run vary by 20% or more on the shared
  machine, so the step and iteration counts are the better guide.
- **Shorter window.** Windows of 20 to 23 bits were checked offline against
  the two words, not simulated. With the streams settled in a wrong order of
  half words and the wrong junction 1 to 16 bits before the window's end, 20
  and 21 bits miss two cases that 22 to 24 bits catch. With a single wrong
  junction of 8-bit pieces anywhere in the window, 22 and 23 bits miss it at
  28 and 14 placements against 12 for 24 bits, although they have fewer
  placements. The window stays at 24 bits. Two bits less would have saved
  1.3 ns of the 40.
- **Stop steps.** After the first stop at 44 UI the loop stops every 4 bits,
  and a state overshoots its last needed bit by 0 to 3 bits. One-bit stops
  would save at most about 1 ns of the 40, for four times the pauses. Not
  changed.
- **Aborted transient hung the order loop.** With the transient aborted no
  bits arrive and the loop resumed forever. The stand-in run with KLU and the
  run with behavioural phases never ended, and a bench run would have waited
  for the 60-minute time-out. Fix: a state that passes the loop more than
  130 times ends with 24 order errors. The aborted stand-in run now ends
  after 20 s with 24 order errors in every state.
- **Every node saved.** The deck kept every node of the tree at every step,
  though the loop reads nine. Fix: `.save` of those nine. Everything other
  than device evaluation, factor, solve and truncation took 2% of state 6's
  analysis time, so the saving is at most that, well inside the spread
  between runs (state 5 at tt took 32 s in one run and 62 s in another).

  | Corner | Run | Order errors | Spread | First ordered bits | cpu_s (elapsed) | User CPU |
  |---|---|---|---|---|---|---|
  | tt | last whole run | 0 | 27 UI | 20 to 47 UI | 783 | |
  | tt | nine nodes saved | 0 | 27 UI | 20 to 47 UI | 607 | 610 |
  | ff | last whole run | 0 | 27 UI | 20 to 47 UI | 990 | |
  | ff | nine nodes saved | 0 | 27 UI | 20 to 47 UI | 858 | 861 |

  Figures are schematic. Each state's first ordered bit and the number of
  stops match the last whole run. User CPU is that of the whole bench
  process, netlist reloads included. ss was not rerun. With the start-up
  bench at 600 to 860 CPU-s a corner, it stays over its 5-minute budget,
  and only leaving out states or transistors would bring it there.
- **Time step too small at ff after the divider change.** In the whole
  sign-off run on 3ac0e61, with the two-fin rvt Nn1 in divider_tspc and the
  wider serializer select and flop master, state 2 (c1 forced high, c3 and cw
  low) stopped at ff 45 ps into its transient with "Timestep too small", and
  the bench failed as it should. The same deck with a 5 ps or 2 ps step limit,
  a 0.1 ps first step or Gear integration ran through, and every variant put
  the state's first ordered bit at 35 UI. Fix: a 5 ps step limit, which binds
  now and costs about a quarter more (857, 560 and 657 CPU-s at tt, ss and
  ff against 647 and 498 at tt and ss at 10 ps). All 16 states at all three
  corners give 0 order errors and a 27 UI spread, with first ordered bits of
  20 to 47 UI as before (schematic).

## Lane

- **Where the lane's CPU goes.** The bench now prints the CPU of its three
  parts as `cpu_model_s`, `cpu_transient_s` and `cpu_post_s`. At tt the
  characterisation and the logic's training on the model took 210 CPU-s, the
  transistor transient 712 CPU-s for 17.3 ns and the lock, eye, tap, energy
  and model-eye measurements 3 CPU-s. The transient runs at about 3,600 Newton
  iterations and 830 accepted steps a ns and spends 90% of its time evaluating
  devices, so its CPU follows the simulated span. The tap and comparator
  decks are the longest runs of the model step.
- **Start states counted twice in the stop.** The stop counted from the
  later of the two idle ends that the start states give at tt (4.62 ns, or
  3.35 ns a word earlier), then added 32 UI for the word clock's phase against
  reset release and another 32 UI for the same start states. The lane
  simulated 464 bits and compared 361 to 370 of them. Fix: the second 32 UI
  goes, for a stop at 17.30 ns (432 bits). A lock at the latest time that the
  stop allows still leaves 259 compared bits, and the latest lock seen so far
  (3.39 ns at tt) leaves 329, 75 over the 254 needed. Before the runs, the
  far-end, tap and supply waveforms of the last whole run were cut at the new
  stop and measured again. Errors, tap check and eye were unchanged at every
  corner and the energy moved by 0.3 to 0.6%.
- **KLU in the lane deck.** The lane now solves with KLU. On a start-up
  state (state 6 at tt, see the start-up bench notes) KLU took the same steps
  as Sparse 1.3 and factored and solved in 1.05 s against 1.6 to 1.9 s. In
  the lane at tt, factor and solve now take 32 s of the transient's 712. KLU
  can't set an initial condition on a node that has no matrix element, which
  the lane never needs because it starts every node from zero.

  | Corner | Run | Bits simulated | Bits compared | Errors | Eye height | Eye width | Energy | Model height error | cpu_s (model, transient, post) |
  |---|---|---|---|---|---|---|---|---|---|
  | tt | last whole run | 464 | 361 | 0 | 241.06 mV | 0.893 UI | 0.2628 pJ/bit | 2.27% | 1264 |
  | tt | 17.30 ns stop, KLU | 432 | 329 | 0 | 241.06 mV | 0.893 UI | 0.2636 pJ/bit | 2.27% | 925 (210, 712, 3) |
  | ff | last whole run | 464 | 370 | 0 | 250.70 mV | 0.896 UI | 0.2995 pJ/bit | 1.30% | 1352 |
  | ff | 17.30 ns stop, KLU | 432 | 338 | 0 | 250.70 mV | 0.896 UI | 0.3013 pJ/bit | 1.30% | 932 (175, 753, 4) |

  All lane figures are schematic. The last whole run shared 8 cores with the
  rest of CI, and the new runs were single benches on a machine shared with
  other work, so only part of the drop in cpu_s is the cut. At the new runs'
  rate, the old stop with Sparse 1.3 would have taken about 1,000 CPU-s at
  tt, so the two changes save about 8%. ss was not rerun. Its waveforms cut at
  the new stop give 337 bits, 0 errors, 226.15 mV and 0.910 UI.
- **Not done: a stop set by the lock.** If the lock were found during the
  run, the stop could leave 254 bits and a fixed margin at every corner (for
  example 290 bits) instead of allowing for the latest start-up. That is
  about 1.6 ns less at tt and 2.0 ns at ff, or about 70 and 90 CPU-s. ngspice's
  batch control language can't run the lock measurement and read its answer
  back (a short trial with a sourced command file failed), so the bench would
  have to drive ngspice through a pipe or its shared library.
- **Not done: a model step shared with the model bench.** The lane
  characterises the blocks at its corner again (210 CPU-s at tt) while the
  model bench does the same in the same CI run. Benches share no results, so
  the lane keeps its own model step.

## Dividers

- **x of the word-clock divider drooped at ff_hot.** Once z falls in the
  high phase nothing drives x low, and with Np2 at three sigma x rose 63.0 mV
  from ground (71.0 mV of drift) through the 320 ps high phase at ff, 125 C
  and 0.665 V, against the 60 mV budget. The divider still divided
  (blk_divider_held, schematic). Fix: a one-fin rvt keeper from x to the
  clocked foot s2, gated by y, which is x inverted while clk is high. It holds
  x within 1.5 mV of ground, and because s2 floats in the low phase it never
  fights p1 and p2 while they charge x. At tt the delay to the buffered clock
  moved by 0.02 ps and the divider's supply current rose by 1.8% (blk_divider).
- **x of the c1 divider settled late at ss with the keeper.** The c1 divider
  is `divider_tspc` clocked by c3, so it holds its nodes for 160 ps, and it
  kept the one-fin lvt Nn1 when the phase monitor's TSPC stages got two rvt
  fins. After a rising edge that finds x high, the keeper's gate fin on y
  delays z and so the pull-down of x. A copy of the word-clock held bench at
  3.125 GHz, read 30 ps into each phase, gave x 82.7 mV from ground with Np2
  shifted (79.6 mV nominal) at ss, 125 C and 0.665 V, against the 60 mV
  budget, and the divider still divided. Fix: Nn1 of `divider_tspc` is two
  rvt fins, and `divider_tspc_monitor` is retired, so the monitor's stages 1
  and 2 are `divider_tspc` again. blk_divider_held_c1, which gave 79.0 mV
  with the one-fin Nn1, now reads 25.5 mV (24.6 mV nominal) at ss_fast_rc and
  1.6 mV at ff_hot, and its rows guard both x figures. The word-clock divider's y held low with Np3 shifted rose
  from 53.2 to 55.1 mV at ff_hot, within the budget, and the latch tree's
  smallest margin went from 12.32 to 11.94 ps at ss and from 30.11 to
  29.80 ps at tt (blk_latch_tree, schematic).

## Phase trims

Figures marked "single line" come from scratch decks of one phase line (four
trim stages and the clock buffer on 12 fF, driven by a bench phase behind
50 ohm), one short transient a code. The others come from the blk_phase_trim
deck. All are schematic.

- **Slow nodes did not settle at ss.** The first cut was four inverting stages,
  each a 6-fin NMOS against a 24-fin PMOS with a bank of 0.1 fF units behind
  one-fin PMOS switches. At ff the rise code gave -9.9 ps at code 0 and
  +13.1 ps at code 127 with 60 ps of insertion. With 4-fin NMOS and 0.02 fF
  units the line dropped edges at ss, because the slow nodes had not reached
  the rail when the next phase edge came. The 127 switch fins on each node
  (about 5 fF of junction) made every slow node as slow as its range again.
  Fix: wider inverters and a bank with a larger share of switched charge.
- **Bit 6 worth about 37 units.** With one-fin select drivers, the select line
  of the 64-fin switch followed out through the switch's gate (a time constant
  of about 35 ps), and bit 6 added 5.0 ps against 8.6 ps for bits 0 to 5 at ff
  (single line). With ideal select lines the same cell gave -8.5 and +9.2 ps.
  Fix: one driver fin for every four switch fins, which gave -8.4 and +9.1 ps.
- **Capacitors switched at their ground end.** NMOS switches between each
  capacitor and ground, gated straight from the code pins, put the whole bank
  on both edges. At ff a rise trim of -3.5 to +3.1 ps moved the falling edge
  by -1.5 to +1.4 ps, and at ss the line stopped at code 127 (single line).
  Dropped.
- **Trim stages sharing a node.** The rise and skew stages in parallel on one
  node, and the fall and skew stages on the next, cut the insertion to 43 ps at
  ff and 72 ps at ss. At ss the skew code then squeezed the falling edge above
  mid code (+4.5 ps from 64 to 127 against -10.8 ps from 64 to 0), because the
  second node followed the slow first node and never reached the rail before
  the next edge (single line). Fix: four stages in series, each with one bank.
- **Edge select through a NAND.** A stage that delays a copy of its input and
  takes the NAND of both moved the other edge by 0.02 ps only, but the extra
  inverter and NAND brought the insertion to 74 ps at ff and 136 ps at ss, and
  the line failed at high codes at ss (single line). Dropped.
- **Cross-edge shift with three PMOS fins to each NMOS fin.** With 8 and 24
  fins the rise trim of -10.4 to +11.3 ps moved the falling edge by -4.5 to
  +4.5 ps at ss (single line). Fix: 10 and 64 fins gave -9.2 to +9.7 ps and
  -1.9 to +1.8 ps.
- **Steps back at every carry.** The first bench run at tt (5 ps time step)
  counted 105 backward steps and a largest step of 0.88 ps. The code went
  back at every carry above bit 1, by 0.42 ps from 63 to 64 on the rise code.
  Each bank node carried one wire load (0.15 fF), which is more than a unit,
  so bit 0 was worth 1.8 units (0.22 ps against a mean step of 0.13 ps with
  ideal select lines, single line at tt). Fix: the bank node of bit k carries
  2^k wire loads, since its wire runs along 2^k units. All carries then
  stepped forward, the smallest being 63 to 64 (0.055 ps against a mean of
  0.13 ps, single line at tt).
- **Bit 0 depended on the code before it at ss.** The bench at ss then gave no
  backward step and a largest step of 0.27 ps, but the steps alternated with
  bit 0 (0.06 ps when bit 0 set, 0.17 ps when it cleared on the rise code),
  while codes held in separate runs stepped evenly by 0.14 to 0.17 ps (single
  line). At 125 C an slvt switch that had just turned off still leaked its
  bank's charge into out on the next falling edge, so a switch's state in the
  period before changed the step. Fix: rvt switches, with the inverters taken
  to 12 and 78 fins (15 and 98 in the last stage) to keep the range at ff.
- **Steps alternated on k0 and jumped after the fall code changed.** With the
  rise code swept on k0 one code a period, its steps at ss alternated between
  about 0.11 and 0.23 ps, because the divider on k0 loads it differently in
  alternate periods. With the fall code changed 20 ps before its phase fell,
  the banks that turned on at the carries to 16, 32 and 64 had lost charge in
  the periods they were off and pulled stage two down just before its edge,
  so those codes read 0.15 to 0.45 ps early at ss. Fix: the skew code, held
  two periods a code, goes on k0, and the fall code changes just after its
  phase rises, while stage two is low. The bench at ss then gave no backward
  step and a largest step of 0.27 ps.
- **Single codes read off by up to 0.45 ps at ff with a 5 ps step.** At a
  5 ps step the bench took 190 to 230 CPU-s a corner, but at ff it counted
  four backward steps and a largest step of 0.55 ps. Each came from one code
  that read 0.2 to 0.45 ps off its neighbours, where the phase net's 8 ps edge
  was drawn from points about 4 ps apart. A cubic through the points did not
  mend them, so the points themselves were off. A 2 ps step gave no backward
  step at ff, but its largest step read 0.21 ps against 0.14 ps at 1 ps, and
  its ranges differed by up to 0.06 ps (391 against 683 CPU-s). Fix: a 1 ps
  step. The bench is then well over its aim of about 3 CPU-minutes a corner
  (open).
- **Insertion delay three times the plan's estimate (open).** At mid code a
  phase buffer delays its bench phase by 47 ps at ff, 59 ps at tt and 77 ps
  at ss, against about 25 ps in the plan, the clock buffer included. Each edge
  crosses two trimmed stages, and each holds half its range at mid code
  (about 11.5 ps at ss) on top of a base of about 10 ps from the 127 switch
  fins, the next stage's gates and its slow input. The fall code also moves
  the rising edge by up to 4.1 ps at ss (35% of its own range), because the
  stage after the rise stage sees a slow input. Both were left as they are.

  | Corner | Range (ps) | Largest step (ps) | Backward steps | Rise code on the falling edge (ps) | Fall code on the rising edge (ps) | Insertion, rise and fall (ps) | cpu_s |
  |---|---|---|---|---|---|---|---|
  | tt | 8.81 | 0.180 | 0 | 1.10 | 2.11 | 59.4, 57.8 | 486 |
  | ss | 11.39 | 0.259 | 0 | 1.69 | 4.06 | 76.9, 76.5 | 448 |
  | ff | 6.93 | 0.143 | 0 | 0.78 | 1.28 | 47.1, 45.3 | 683 |

  Figures are from the blk_phase_trim deck at a 1 ps step on the schematic
  (insertion on k270). No mismatch draw was run on the phase buffers.

## Phase buffers in the lane and the block benches

`tx_lane` and every block bench that clocks a block from the phase nets now
drive those nets through `phase_buffer`. The figures below are schematic, on
the detector gains' stand-ins where the logic's phase codes enter.

- **Streams timed from the bench phases would have landed a slot early
  (found by analysis).** The mux, tap and driver decks timed their stream
  sources from the bench phase crossings, with the clock buffer's delay built
  into their constants (the r streams of blk_mux changed 50 ps after the bench
  crossing, Tc plus the clock buffer). The trim stages delay k0's rising edge
  by another 60.9 ps at ss, so the r streams would have changed about 30 ps
  before the k0 edge meant to take them. Fix: each of these decks measures
  the trim stages' delay (`trim_delay`, from the bench phase to the clock
  buffer's input) in a short first run, and every stream source and the stop
  start that much later. The constants then keep their meaning, measured from
  the clock buffers' inputs, and so does row mux_delay. The edge deck of the
  model bench times its streams to the middle of the change slot on k0 itself,
  so it measures the whole phase buffer (76.7 ps at ss) and `EDGE_BUFFER_DELAY`
  is gone.
- **Windows and sampling times fixed in ps (found by analysis).** The
  latch-tree deck read up to 4.32 ns at ss with the trims, past its 4.30 ns
  stop, so the stop is 4.46 ns. The divider bench read q 145 ps after each
  bench edge, only 15 ps after q toggles at ss with the trims, so it now reads
  105 ps after each buffered edge, where it read before. The retime bench
  placed its nominal data edges from parameters that assumed the clock edge at
  280 ps, so a first run now finds the clock edges and the nominal run and the
  stop follow them. The start-up bench's run length, the tap bench's bound on
  its first delay estimate (4 UI, against nearly a period at ss now) and the
  driver bench's search for the pad's fall moved in the same way.
- **The trim delay read on a start-up glitch.** The lane at tt stopped in its
  model step: the edge deck read a phase buffer delay of -100.5 ps. Every node
  starts at zero, so k0 crossed mid-rail once before its first edge, and the
  second crossing that the deck read was the first real one. Fix: each deck
  takes the first crossing after the bench edge.
- **Nested include not found.** The model bench at ss stopped on the
  latch-tree deck. retime.sp, which it includes, names
  `spice/phase_buffer.sp` from the repository root, and ngspice looked beside
  retime.sp. Fix: the model bench's decks also search the root
  (`sourcepath`), and the latch-tree deck takes `phase_buffer` only through
  retime.sp, since a second include of the same file redefines it.
- **Driver cell bench found no operating point.** blk_driver_cell at ss
  stopped before its first transient. Newton, gmin stepping, source stepping
  and ngspice's default transient op all failed, with a singular matrix at
  the internal drains of two bank switches that were off in a phase buffer on
  a low phase. The other decks start from rest (`uic`) and never needed an
  operating point. Fix: the deck takes every operating point from a 1 ns
  transient from rest at 5 ps steps (`optran`), as the driver bench's held
  deck already does, since the standard methods took about 50 s each to give
  up at ss. The bench's figures came out as before (table below), and its CPU
  time rose from 132 to 486 s at ss.
- **Clock edges read on a start-up glitch.** The retime bench at ss placed
  its data edges from the second rising clock edge and read it at 187 ps,
  where the first real edge is, because its phase buffer started from rest
  and its output crossed mid-rail once before. The flop figures held, but the
  latch's setup moved by 0.9 ps. Fix: the retime, divider and monitor benches
  start their phase buffers at the levels of a low phase (`.ic`), as the
  latch-tree and start-up decks do.
- **First blk_mux run read no supply.** The first run measured the trim delay
  from v(vclk), which the deck's `.save` left out, and went on with a delay of
  zero. Fix: the deck saves v(vclk), and signoff reported the error.
- **Stand-in that stalled ngspice.** In the mux deck's unit tests, a phase
  buffer stand-in built as an ideal transmission line made ngspice's steps
  collapse near 700 ps (more than 17,000 points in 15 ps) in three of the runs.
  The same timing made by delaying the bench sources ran in 5 s. Fix: the
  stand-in delays through XSPICE bridges.
- **Monitor bench read an edge at the window's start.** In its divide-by-16
  unit test, the window 40 input periods before the last crossing began on
  an edge, and the fall time came out negative. The real monitor divides by
  32, where that point lies mid-phase. Fix: the edges are looked for from two
  input periods before the first crossing.
- **Timing margin on E1.** The model bench runs the latch-tree deck on
  E1 at mid code and at the phase codes that the logic found, and takes the
  worse. At ss the logic found duty_i 36, duty_q 91 and skew_q 32. E1 moves
  k180's rising edge 4 ps later, which helps s0's setup at mid code, and the
  found codes take that back.

  | Run at ss | Bench phases | Codes | timing_margin | Limiting margin |
  |---|---|---|---|---|
  | blk_latch_tree, 87f6c55 (no trims) | ideal | | 19.26 ps | s0 setup |
  | blk_latch_tree, 5e99847 | ideal | 64, 64, 64 | 19.19 ps | s0 setup |
  | model bench, 5e99847 | E1 | 64, 64, 64 | 23.33 ps | s0 setup |
  | model bench, 5e99847 | E1 | 36, 91, 32 | 19.73 ps | s0 setup |

  The model bench gives 19.73 ps to row timing_margin at ss. Its CPU time
  rose to 1456 s at ss (284 s in the last whole run), which the phase trim
  table's deck (about 500 s) and the second latch-tree run account for most
  of. ff and tt were not run.
- **Block benches before and after.** Each changed block bench was run at
  ss, on the deck of 87f6c55 (before) and of 5e99847 or later (after), and
  blk_monitor_held at ff_hot, its leakage corner. blk_mux before is the ss
  row of the s0 flop entry above, from the same design. Every row that these
  benches feed still holds. mux_delay and mux_edge come closer to their
  limits, because the last trim stage drives the clock buffer with a slower
  edge than the bench phase behind 50 ohm did.

  | Bench at ss | Figure | Before | After |
  |---|---|---|---|
  | blk_clock_buffer | delay rise, fall; 20-80% edge rise, fall | 16.27, 17.00 ps; 10.93, 10.14 ps | 18.76, 21.03 ps; 11.20, 10.59 ps |
  | blk_clock_buffer | bench phase to phase net, rise and fall | | 79.4, 79.0 ps |
  | blk_divider | start failures; delay to the buffered clock | 0; 41.09 ps | 0; 41.14 ps |
  | blk_retime | flop setup, hold, clock-to-q | 5.44, 6.15, 17.82 ps | 5.44, 6.15, 17.83 ps |
  | blk_retime | latch setup, hold, d-to-q | 26.77, -9.13, 33.75 ps | 26.95, -8.94, 33.68 ps |
  | blk_latch_tree | timing margin (s0 setup), tree latency | 19.26 ps, 977.1 ps | 19.19 ps, 977.1 ps |
  | blk_latch_tree | phase line supply | 214 uA | 1920 uA |
  | blk_latch_tree_startup | order errors, spread | 0, 27 UI | 0, 27 UI |
  | blk_mux | slots | 38.44 to 41.35 ps | 38.13 to 41.64 ps |
  | blk_mux | mux_edge, mux_skew, mux_delay | 10.99, 0.99, 45.10 ps | 11.10, 1.29, 47.20 ps |
  | blk_mux | mux_setup (pre mux, s0), hold | 8.89 ps | 7.76 ps, 18.23 ps |
  | blk_taps | tap spacing error; main delay from the bench phase | 1.242 ps; 95.6 ps | 1.208 ps; 158.4 ps |
  | blk_driver_cell | swing; post and pre steps; gate edge | 0.594 Vppd; 1.783, 1.461 dB; 8.43 ps | 0.594 Vppd; 1.784, 1.466 dB; 8.43 ps |
  | blk_driver_cell | pad capacitance; idle leakage | 66.49 fF; 35.96 uA | 66.49 fF; 35.97 uA |
  | blk_monitor | start failures; period; halves | 0; 32; 15.975 to 16.025 | 0; 32; 15.975 to 16.025 |
  | blk_monitor_held (ff_hot) | failures; worst distance from the rail | 0; 37.79 mV | 0; 37.87 mV |

  The phase buffers' devices and the first runs cost CPU time. At ss
  blk_taps went from 74 to 111 s, blk_latch_tree from 183 to 263 s,
  blk_monitor from 145 to 280 s, blk_retime from 24 to 63 s (its extra run)
  and blk_latch_tree_startup from 573 to 727 s, and blk_driver_cell from 132
  to 486 s (its operating points). blk_mux took 142 s.
- **Lane on E1.** With the phase codes from the model, the lane keeps its
  eye on E1 within 3.2 mV and 0.001 UI of ideal phases, where E1 uncorrected
  gave 183.5 mV and 0.777 UI at ss. The energy now counts the four phase
  buffers, 1.92 mA at ss in the latch-tree deck, about 0.05 pJ/bit.

  | Run | Commit | Codes (duty_i, duty_q, skew_q) | Bits | Errors | Eye height | Eye width | Model height, width error | Energy | cpu_s |
  |---|---|---|---|---|---|---|---|---|---|
  | ss, E1 | a6e5c87 | 36, 91, 32 | 327 | 0 | 219.85 mV | 0.902 UI | 0.47%, 1.06% | 0.2865 pJ/bit | 1413 |
  | ss, ideal phases | 6e8b6fe | 64, 64, 64 | 327 | 0 | 222.99 mV | 0.903 UI | 0.76%, 0.63% | 0.2888 pJ/bit | 1460 |
  | tt, E1 | 6e8b6fe | 32, 97, 27 | 328 | 0 | 240.14 mV | 0.892 UI | 2.07%, 1.00% | 0.3125 pJ/bit | 1688 |
  | ss, no trims (86d9505) | | | 329 | 0 | 225.0 mV | 0.906 UI | 1.4%, 0.9% | 0.243 pJ/bit | 829 |
  | tt, no trims (86d9505) | | | 329 | 0 | 240.8 mV | 0.893 UI | 2.3%, 1.1% | 0.266 pJ/bit | 827 |

  Every clock of the lane now comes about 59 ps later at tt, and so does the
  far end's idle end. The lock came at 3.44 ns at tt against 3.39 ns before,
  which leaves about 257 bits compared at the latest start-up phase instead of
  259, still over 254, so the stop was kept. The model step takes 770 to
  816 CPU-s of each lane run, most of it the phase trim table's deck, and the
  transient 640 to 870 CPU-s. The runs before the trims shared deck results
  with other benches, so their cpu_s leaves the model step out.
- **A model change on main before the lane had its phase trims.** The model
  bench's characterisation was made to call the trim table (which reads
  `phase_trim`) while the lane, model and driver benches did not yet list
  `phase_trim` among their cells. A whole run at 87f6c55 then stopped those
  benches at once ("phase_trim is not among this bench's cells"), every row
  they feed had no value, and the post-cell fault could catch nothing. Fix:
  the benches list `phase_trim` with the lane on phase buffers. The driver
  bench at tt on 6d7c60d gives its rows again (deemphasis_max 5.881 dB,
  swing 0.699 Vppd, return loss 11.60 dB), at 1076 CPU-s, of which the trim
  table's deck is about half.
- **The bridge stand-in of the phase buffer crashed ngspice.** The driver
  cell's unit tests drive the cell bench through the phase buffer stand-in.
  With the stand-in's XSPICE bridges, ngspice 45 stopped with a heap error
  ("malloc(): invalid next size") in the run after the bench's `alterparam`
  and `reset`, in three tests. Fix: those tests drive the phase nets through
  plain copies, which the stand-in gives at a trim delay of 0.

## Phase detector

Figures come from schematic runs. Those marked "scratch" were made on the
earlier bench, with a `clock_buffer` standing in for each phase buffer and
capacitors for the muxes and retiming flops, and are read from their saved
outputs.

- **Residual offset over the limit with every device drawn.** With mismatch on
  every detector and comparator device of one seed at tt, an earlier version
  read a residual offset of 3.80 ps of window measure at select 0, which is
  0.238 ps of d_I against 0.15 ps (scratch). Drawing one group of devices at a
  time gave at most 0.06 ps for each (input stages 0.046 ps, port 0.048 ps,
  bridge -0.061 ps, window timing 0.005 ps, nominal devices -0.063 ps), so no
  single group explained it. An older scratch version still had static
  stacked xors, 2-fin rotation gates and input stages of 3 and 6 fins. The
  committed version takes transmission-gate xors straight from the stages,
  4-fin rotation gates and 4-fin stages. Which of these changes followed that
  run is not recorded, so the bench runs below are the check.
- **A later start missed the comparator clock.** The integration is meant to
  start a few k0 periods after window rises, so that the trial phase codes
  have passed the phase buffers. One more k0 flop in the window path moved
  both halves a period later, and the second half then closed 17 ps after the
  comparator clock rose at tt (nominal devices, phase buffers at mid code,
  lane loads), because the halves, with the 1.5 periods between them, span
  9.5 of the 12 periods that the logic leaves before the comparator clock.
  Fix: the flop was taken out again. The first half opens on the second k0
  edge after window, a whole period after the first edge that meets the new
  codes.
- **The committed version misses its rows at ss.** blk_phase_detector at ss
  (commit e6228db, phase buffers at mid code and the lane's loads) read a worst
  residual offset of 0.396 ps (seed 1, select 0) against 0.15 ps, 4 wrong
  decisions against 0, and a load spread of 4.29% against 1%. These stay in as
  misses, and `doc/phase_detector.md` lists every figure.
  - The offset is largely systematic. The model's characterisation deck, the
    same deck with nominal devices, read +0.20, -0.06 and +0.20 ps at selects
    0, 1 and 2 at ss. A scratch run of a slightly earlier version at ss, on the
    earlier bench with clock buffers standing in for the phase buffers and
    capacitors for the muxes and retiming flops, had read -0.061, -0.026 and
    +0.094 ps. With the real loads the
    edges differ between lines. At ss k0 rises in 12.2 ps and falls in
    11.6 ps (20 to 80%), and k180 takes 12.5 and 12.3 ps. The input stages
    sense high time at their own threshold rather than at mid-rail, so
    unequal edges read as a duty error. This is the likely cause and is not
    yet confirmed. The fix is open: equal loads on the four nets, or stages
    that sense each pair at its crossing.
  - Two wrong decisions come from that offset (select 0 at +0.3 ps, both
    seeds). The other two are select 2 at +0.3 ps, where the nets carry
    q = -0.30 ps of their own at mid code at ss, so the step at the bench
    sources reached the detector as +0.06 and +0.26 ps of window measure only.
    The bench should set its steps about the nets' own error.
  - The load spread (k90 and k270 draw 3.36 and 3.37 fF, k0 and k180 3.27 and
    3.23 fF at ss) is not explained yet, since every line carries the same taps.
  - The bench took 2568 CPU-s at ss for two seeds of 16 windows each, against
    a budget of about 300 s. The phase buffers and the lane's loads run
    about 2 ns of transient a CPU-minute.
- **Second pass at ss: the bench, the load figure and a first offset fix.**
  blk_phase_detector at ss (schematic, commit 7c27ca4) read a worst residual
  offset of 0.448 ps (seed 1, select 0), 3 wrong decisions and a load spread
  of 0.33%, in 1704 CPU-s. At ff it read 0.210 ps (seed 1, select 0), one
  wrong decision (select 0 plus, seed 1) and 0.72%, in 1639 CPU-s.
  - The bench's CPU time came down from 2568 to 1704 CPU-s at ss. The two
    seeds run side by side in the worker pool, and the extra phase-error
    cases run only by hand (`PD_EXTRA_CASES=1`). That is still about twice
    the 900 CPU-s we aim for. Each seed needs 14 windows of 2.56 ns (warm-up,
    seven trim decisions as the logic makes them, six steps), and the phase
    buffers with the lane's loads cost about 60 CPU-s a window. A 5 ps step
    limit in place of 2 ps saved a third on a two-window scratch run at ss,
    but it moved the select 0 window measure by 0.94 ps (0.06 ps of d_I) and
    the port by 0.19 mV, which is too much against 0.15 ps. The limit stays at
    2 ps.
  - The steps are now set about the nets' own error. A 1.6 ns first run of the
    same deck and seed reads the nets at mid code (m_I +0.72 and +0.67 ps,
    m_S -21.1 and -22.3 ps of window measure for seeds 1 and 2), and each
    case is placed at minus that error plus or minus 0.3 ps. During the
    integrating windows the nets drift from that reading by up to -1.0 ps at
    select 0 and +2.4 ps at select 2, so the cases reached the detector as
    +4.4 and -6.4 ps (select 0), +4.1 and -5.8 ps (select 1) and +21.0 and
    -16.2 ps (select 2). Every case is at least 4.08 ps of window measure
    (0.26 ps of its error) from zero, so the three wrong decisions left
    (select 0 plus on both seeds, select 1 plus on seed 2) are the
    detector's own, and they follow from its offset.
  - The load spread was a measurement error. The charge within 20 ps of each
    rising edge cut off the tail of the edge (3.34 fF within 20 ps against
    3.63 fF within 40 ps on k0, from the earlier run's waveforms at select 3),
    so it read the differences in edge shape between the nets, which come
    from tx_lane's other loads. In the integrating windows it also took in the
    chop, which hands a stage input from one line to another twice a window
    and puts that charge on whichever line is crossing at the time. The
    detector alone at select 3, with four equal drives, drew within 0.13% on
    all four lines (scratch, charge within 20 ps). The figure now takes the charge within 40 ps
    of each rising edge, where the quadrature lines cross, and the median
    over the edges of the select 3 windows and of the step windows. Read
    that way, the earlier run's waveforms give 0.35%, and the new run 0.33%.
  - Offset, attempt 2. Attempt 1 was the change to transmission-gate xors,
    4-fin rotation gates and 4-fin stages described above, which left
    0.396 ps at ss. The input stage had its threshold at 318 mV at ss, 15 mV
    under mid-rail (a DC sweep of the 4-fin inverter), so unequal edges read
    at that threshold could give a duty error. With 5 PMOS fins to 4 NMOS
    fins the threshold sits at 332 mV (vdd/2 is 332.5 mV). The select 0
    offsets then read +0.448 and +0.404 ps for seeds 1 and 2, against +0.396
    and +0.318 ps before. The other selects read +0.018 and +0.241 ps
    (seed 1, selects 1 and 2) and +0.325 and +0.092 ps (seed 2). The seeds' draws differ from the earlier run, because the
    input stages now sit in their own subcircuit. The stage threshold is
    therefore not the cause of the select 0 offset. The 5-fin PMOS is kept
    because it puts the threshold closer to mid-rail at every corner. One
    more attempt is needed before this miss can stand.
  - Offset, attempt 3, is described under the phase calibration bench below
    (the xors on their own copies of the stage outputs, ae09229). At ss it
    took select 0 to +0.196 and +0.145 ps for seeds 1 and 2, while select 2
    went to +0.285 and +0.388 ps, so `pd_offset` still misses with 0.388 ps.

## Phase calibration bench

The phasecal bench closes the logic's phase searches around the transistor
phase buffers, detector and comparator, on E1 with mismatch seed 1. Figures
are schematic.

- **The first loop run cost 28 CPU-s a simulated ns at ss.** With the whole
  latch tree on held data, a 5 ps step limit, Sparse and trtol 1 (which
  ngspice forces wherever XSPICE devices are present), a calibration of about
  100 ns would have taken about 50 CPU-minutes, nine tenths of it device
  evaluation. Fix: the loop run leaves out the twelve serializers (they load
  only c1 and c3), takes KLU and trtol 7, and stops once the detector window
  has gone idle rather than at a fixed time.
- **A 10 ps loop run stopped at tt.** "Timestep too small" at 5.2 ns (KLU)
  or 2.0 ns (Sparse), while ss ran through. Fix: a loop run whose step
  collapses runs again from the start at a finer limit in its own folder, and
  the bench prints the limit it ran at.
- **The 10 ps loop run decided differently from a 1 ps run.** Against a
  reference at ss (1 ps, trtol 1, whole latch tree, 5306 CPU-s), the 10 ps
  run read the detector about 5 mV low, decided the fifth trial of the I duty
  search the other way and stored duty_i 46 instead of 42 (slot error 1.890
  against 1.480 ps). Fix: the loop runs at a 2 ps limit, which made every
  decision of the reference and read the detector within 0.15 mV of it, at
  1846 CPU-s. A whole bench run costs about 32 CPU-minutes at ss, three times
  the plan's budget.
- **The loop left an I duty error (row phase_residual).** On E1 with
  seed 1 the bench stored duty_i 42 at ss on the detector netlist of
  e6228db, and there k0 was still high 3.2 ps longer than k180 each period,
  so slot 3 was 1.48 ps short against the limit of 1.0 ps. The detector's
  select-0 decision turns about 1.6 ps of d_I (nine codes) away from equal
  high time of the pair, far outside the 0.15 ps that its own bench allows,
  while the Q duty and skew searches end within 0.5 ps. With the detector's
  input stages as a cell of their own (bench at cc3a960, detector as on main
  at 573c90d) the loop again stored duty_i 42 at ss and 37 at tt, and k0 was
  still high 3.2 ps (ss) and 2.2 ps (tt) longer than k180. The slot error is
  1.238 ps at ss (missed) and 0.951 ps at tt (met by 0.049 ps). That is about
  four times the select-0 offset that blk_phase_detector reads at mid code
  (0.448 ps of d_I at ss). The two detector attempts above (input stage
  sizing and threshold) did not move the select-0 offset. The third attempt
  below found one cause.
- **Third attempt: the I duty reading followed the Q pair.** We took the
  phasecal deck with the codes held (seed 1, E1, ss, 2 ps step) and ran two
  windows at select 3 and then two to four at select 0, reading the duty at
  each step of the select-0 path and the port against the select-3 rest
  level. Each run took about 300 CPU-s. Schematic figures, window measure
  over 8 periods at mid-rail:

  | Detector | Codes (duty_i, duty_q, skew_q) | m_I at the nets | Port at select 0 | Rest at select 3 |
  |---|---|---|---|---|
  | 0f3387b | 42, 104, 34 (as stored) | +26.4 ps | 7.58 mV | 1.93 mV |
  | 0f3387b | 42, 104, 34, phase buffers without mismatch | +18.7 ps | 6.46 mV | 1.80 mV |
  | 0f3387b | 42, 64, 64 (as in the I duty search) | +27.1 ps | 2.45 mV | 1.41 mV |
  | 0f3387b | 64, 64, 64 | +78.8 ps | 38.21 mV | 1.31 mV |
  | ae09229 | 42, 104, 34 | +26.5 ps | 6.85 mV | 0.76 mV |
  | ae09229 | 42, 64, 64 | +27.0 ps | 6.92 mV | 0.62 mV |
  | ae09229 | 64, 64, 64 | +79.0 ps | 31.85 mV | 0.69 mV |
  | ae09229 | 32, 64, 64 | +3.3 ps | -4.24 mV | 0.57 mV |

  - The unequal loads on the phase nets are not the cause. The rotation
    gates pass k0 and k180 to the stage inputs with their high times within
    0.03 ps a period of each other, and the stage thresholds sit at
    mid-rail. The phase buffers' mismatch changes how much I error the nets
    carry at code 42, and its smaller share in the detector's reading is
    placed further down.
  - The Q codes alone moved the select 0 port by 5.1 mV (about 10 ps of
    window measure) with the I nets unchanged. During the I duty search the
    Q codes sit at mid code, and there code 42 read only 1.0 mV above the
    rest, which is where the loop stopped. Stages 0 and 2 took 29 to 30 ps
    for a rising and 22 to 23 ps for a falling output at ss, with edges of
    about 60 ps, because each stage output drove two mux gates, the bridge
    drivers behind them and two xors. Each xor moves its output node between
    its b input and the complement whenever its a input switches, so the Q
    stages kicked the I stage outputs in the middle of their edges, and the
    duty that stages 0 and 2 added changed with the Q pair by up to 0.9 ps a
    period. The chop cancels only what stays the same in both halves.
  - Fix (ae09229): the xors take their own copies of the stage outputs
    (a 4-fin inverter from each of `s` and `sb`), and the stages' second
    inverters have 6 fins instead of 4. The load on the phase nets is
    unchanged. Stages 0 and 2 now take 20.6 and 18.2 ps, both Q code sets
    give the same stage duty within 0.03 ps a period, and the port reads
    6.85 and 6.92 mV.
  - What is left. Over codes 32 and 64 the port rises 0.479 mV per ps of
    window measure, so it meets the rest level at +13.7 ps of window measure,
    0.86 ps of d_I. Before the fix, with the Q codes at mid code as in the
    search, it met the rest at +25.6 ps (1.6 ps of d_I). About 9 ps of the
    13.7 ps builds up period by period in the middle of both halves, where
    the integrators take in less of k0 than the mid-rail times at the bridge
    inputs give. Since it has the same sign in both halves, it follows the
    lines rather than the stages or the bridge, and its mechanism is not
    found yet. The rest comes from the stages and the window ends. Two more
    runs of the same kind place part of it. Without the phase buffers'
    mismatch (code 42, E1) the nets carry +19.3 ps and the port meets the
    rest at +8.5 ps. At mid code with no bench error but with the buffers'
    mismatch, the nets carry +9.4 ps and the port meets the rest at
    +13.4 ps. So about 5 ps comes with the buffers' mismatch, which
    blk_phase_detector does not draw, and that is much of why the loop sees
    more than the block bench (0.196 ps of d_I, 3.1 ps of window measure, for
    seed 1 at select 0).
  - The phasecal bench at ss on ae09229 (schematic, seed 1, loop at 2 ps)
    stored duty_i 37, duty_q 103, skew_q 30 and trim 83 in 72 word clocks,
    with decisions 3:01011000 0:10110100 1:00110000 2:110000111. The slots
    read 40.142, 40.689, 39.637 and 39.531 ps, a slot error of 0.689 ps
    against 1.238 ps before, so phase_residual is met at ss. The I pair is
    still 0.83 ps long (w0 + w1), which is the 13.7 ps above. The run took
    2589 CPU-s (loop 2491, slots 102). It was made with the bench script and
    the header and netlist that `signoff sim` wrote for it, because
    `signoff sim` stopped the bench at its 20-minute time-out at 47 ns of the
    loop run on a loaded machine. tt and ff have not been run on this
    detector, so the row stays in `signoff/pending` until they are.
- **The first phase fault was caught by 0.055 ps.** A trim whose bank
  switches of bits 4 and 5 took each other's select line stored duty_i 44,
  duty_q 111 and skew_q 47 at ff on the e6228db detector and gave a slot
  error of 1.055 ps, against 0.474 ps without it. Fix: the fault is now the
  phase buffer's fall stage on the rise code
  (`tests/faults/phase_buffer_fall_code.patch`), which runs the I duty search
  to code 0 and fails the calibration (4.736 ps at ff on e6228db, 5.098 ps at
  tt on cc3a960 against 0.951 ps without it). Its `[[fault]]` entry came
  once phase_residual was met at ss (ae09229), and went again after the
  whole run below: its three phasecal runs would take CI past its limit.
- **Two cell lists brought the detector's input stages in twice.** The input
  stages became a cell of their own because the sign-off refuses a deck bench
  that lists a cell its deck does not instantiate, and blk_mux, blk_taps and
  blk_latch_tree load the nets with the input stages alone. After that, benches that listed both
  `phase_detector` and `phase_detector_inputs` got the subcircuit twice in
  their netlist, since the netlist brings in a listed cell's subcircuits. The
  model decks ran with a redefinition warning, and the phasecal loop deck
  stopped at once (a whole run of 8b15d01). Fix: those benches list
  `phase_detector` alone, and only the decks that load the nets with the
  input stages alone list `phase_detector_inputs`.
- **The model's phase searches miss at ff (open, row phase_residual_model).**
  The whole run of 47ef343 met phase_residual at every corner on transistors
  (0.848 ps at tt, 0.689 ps at ss, 0.581 ps at ff, E1 with seed 1), but on the
  model two of the ten phase cases failed the calibration at ff: d_i_minus_6
  and d_q_minus_6 ended with the failed flag and mid codes, so their slots
  kept the whole 6 ps. d_i_plus_6 stored duty_i 4, near its own end. The
  trims' smallest range about mid code is 6.93 ps at ff (blk_phase_trim in the
  same run), and a duty error of 6 ps needs a shift of 6 ps on each edge of
  the pair before the path's own offsets are added, so at ff the search runs
  off the end of the range. tt and ss met the row. No attempt has been made
  yet. A wider range at ff means more insertion delay at ss, where
  timing_margin was 18.9 ps at the found codes (7f0c922), so the two have to
  be traded together.
- **The loop holds only with a logic that answers within about 10 ps (open).**
  The phasecal bench's logic answers about 10 ps after the cw edge (2 ps input
  bridges, 5 ps of cosimulation delay, 5 ps output edges), so the window
  reaches the detector about 11 ps after cw. The routed logic's `data_o` leaves
  133.4 ps after its clock edge at the slow corner, and the SDC allows the
  phase ports 256 ps. The detector takes the window on the first k90 rising
  edge after cw, which came 110 to 118 ps after cw at tt, 82 to 92 ps at ss
  and 130 to 136 ps at ff on the k90 net. A later window is taken one k0 period
  later, and by the detector's counting its halves become three and five
  periods. Single runs of the bench on c9db2e8 with only the cosimulation
  delay changed (schematic, E1, seed 1): 125 ps gave 1.130 ps at tt, 1.556 ps
  at ss and 0.468 ps at ff, and 250 ps gave 1.259 ps at ff, against 1.0 ps.
  No fix yet: the README, the detector's and the phasecal bench's notes, the
  flow's constraint table and the SDC now say it, and the routed logic's
  phase-port arrival has not been checked against that k90 edge.
- **The phase buffer fault took the whole run towards its limit.** In the
  first whole run in which every phase bench finished (47ef343) the spec
  stage took 86 minutes on 8 cores, with the phasecal runs alone 2650 to
  2950 CPU-s a corner (38683 CPU-s of benches in all). The phasecal runs
  start only after the lane, driver, zcal and model runs have freed their
  places, since the locked rows name those benches first. The faults of the
  driver, replica, SAR and SDC were caught 98 minutes after the start. signoff
  runs a fault's bench one corner at a time, and the phase buffer fault's
  phasecal run caught it at ss (5.857 ps against 0.689 ps without it) after
  about 20 minutes, so its three corners would have ended near 140 minutes.
  The run was stopped at tt. Fix: the fault's `[[fault]]` entry is left out
  (`signoff/pending`, fault-phase) until the bench or the run gets cheaper.
