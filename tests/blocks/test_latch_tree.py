"""Known-answer tests of the latch_tree bench measurements, with ideal waveforms in place of the tree."""
import sys

import pytest

import standins as s
from harness import ROOT, bench_body, run

sys.path.insert(0, str(ROOT / "tools"))
from tura import prbs  # noqa: E402

TRIM = 30.0  # the trim stages' ideal line ahead of the buffer, ps
T0 = 120.0 + TRIM  # ck0 50% crossing through the trims and the ideal 20 ps buffer, ps
C1_RISE = T0 + 25.0  # first c1 rising crossing of the divider stand-in, ps
C1_PERIOD = 640.0
PERIODS = 28
LAUNCHES = 7
OFFSET = 5  # PRBS bit that launch 0 carries in d0
LATENCY = 1035.0  # launch to the s0 change of bit 0; puts every stream change 20 ps into its slot
LAUNCH_DELAY = 25.0
S0_CLOCK_DELAY = 3.0
FLOP = (12, 7)  # stand-in input delays, rise and fall: setup 12 ps, hold -7 ps
LATCH = (14, 9)  # setup 14 ps, hold -9 ps
SERIALIZER = (9, 4)  # setup 9 ps, hold -4 ps

PRBS7 = [int(bit) for bit in prbs.reference("prbs7")]


def pwl(times_values, start=0):
    points = [f"0 {start * 0.7}"]
    level = start
    for t, value in times_values:
        if value != level and t > 6:
            points += [f"{t - 3:.1f}p {level * 0.7}", f"{t + 3:.1f}p {value * 0.7}"]
            level = value
    return "pwl(" + " ".join(points) + ")"


def launched(k, i):
    """Bit i of the half word that the logic stand-in launches on c1 rising edge k."""
    return PRBS7[(OFFSET + 16 * k + i) % 127]


def logic_standin(delay=LAUNCH_DELAY, stuck=False):
    lines = [".subckt logic_cosim reset c1 cw " + " ".join(f"d{i}" for i in range(16)) + " vbench vss"]
    for i in range(16):
        changes = [] if stuck else [(C1_RISE + C1_PERIOD * k + delay, launched(k, i)) for k in range(LAUNCHES)]
        lines.append(f"vd{i} d{i} vss {pwl(changes, launched(0, i))}")
    lines.append(".ends logic_cosim")
    return "\n".join(lines) + "\n"


def tree_standin(tc=(30, 37, 33, 35), held=95, latency=LATENCY, swap=False, drop=None):
    """r0..r3 toggle tc after each ck0 edge and the held r3 at `held`; stream i % 4 changes to bit i of
    launch k at latency + 40 i after the launching c1 edge. swap exchanges the bits of s1 and s2."""
    lines = [".subckt latch_tree " + " ".join(f"d{i}" for i in range(16))
             + " c1 c1b c3 c3b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vdd vss"]
    for j in range(4):
        toggles = [(T0 + 160 * p + tc[j], p % 2) for p in range(PERIODS)]
        lines.append(f"vr{j} r{j} vss {pwl(toggles)}")
    if drop != "r3_held":
        lines.append(f"vheld r3_held vss {pwl([(T0 + 160 * p + held, p % 2) for p in range(PERIODS)])}")
    # the s0 flop's clock, ck180 a known delay later
    lines.append(f"tlate ck180 vss ck180_late vss z0=50 td={S0_CLOCK_DELAY}p")
    lines.append("rlate ck180_late vss 50")
    order = [0, 2, 1, 3] if swap else [0, 1, 2, 3]
    for j in range(4):
        changes = [(C1_RISE + C1_PERIOD * k + latency + 40 * i, launched(k, i - j + order[j]))
                   for k in range(LAUNCHES) for i in range(j, 16, 4)]
        lines.append(f"vs{j} s{j} vss {pwl(sorted(changes))}")
    lines.append(".ends latch_tree")
    return "\n".join(lines) + "\n"


# Ideal clocks, with every node that the bench sets at start-up: ngspice stops on an initial
# condition given by a parameter on a node that does not exist.
DIVIDER = f""".subckt divider_nodes
rx x 0 1meg
ry y 0 1meg
rz z 0 1meg
rs1 s1 0 1meg
rs2 s2 0 1meg
rs3 s3 0 1meg
rzb zb 0 1meg
.ends divider_nodes
.subckt buffer_node
rmid mid 0 1meg
.ends buffer_node
.subckt clock_divider ck0 c3 c3b c1 c1b cw vdd vss
xdiv_c3 divider_nodes
xdiv_c1 divider_nodes
xdiv_cw divider_nodes
xbuf_c3 buffer_node
xbuf_c3b buffer_node
xbuf_c1 buffer_node
xbuf_c1b buffer_node
xbuf_cw buffer_node
rq3 q_c3 vss 1meg
rqb3 qb_c3 vss 1meg
rq1 q_c1 vss 1meg
rqb1 qb_c1 vss 1meg
rqw q_cw vss 1meg
rqbw qb_cw vss 1meg
v3 c3 vss pulse(0 0.7 {C1_RISE - 5:g}p 10p 10p 150p 320p)
v3b c3b vss pulse(0.7 0 {C1_RISE - 5:g}p 10p 10p 150p 320p)
v1 c1 vss pulse(0 0.7 {C1_RISE - 5:g}p 10p 10p 310p 640p)
v1b c1b vss pulse(0.7 0 {C1_RISE - 5:g}p 10p 10p 310p 640p)
vw cw vss pulse(0 0.7 {C1_RISE - 5:g}p 10p 10p 630p 1280p)
.ends clock_divider
"""


def fixtures(body):
    """The bench with the retime bench in place of its .include and without the cosimulation library check,
    which the harness leaves out of every deck. The tree run takes steps of at most 0.2 ps, because the
    phase buffer stand-in's bridges add up to one step of jitter."""
    mark = "* setup and hold of the retiming elements and the 16:8 capture, at this corner\n"
    assert mark in body
    body = body.replace(mark, mark + bench_body("retime.sp") + "\n")
    start = body.index("shell ln -sf")
    end = body.index("unset silent_fileio\n") + len("unset silent_fileio\n")
    body = body[:start] + body[end:]
    assert body.count("\ntran 1p 4460p uic\n") == 1
    return body.replace("\ntran 1p 4460p uic\n", "\ntran 1p 4460p 0 0.2p uic\n")


def clock_buffer():
    """The ideal 20 ps buffer with the mid node that the bench sets at start-up."""
    return s.clock_buffer(20)


def run_tree(logic=None, tree=None, flop=FLOP, serializer=SERIALIZER, phases=None):
    standins = (clock_buffer() + s.phase_buffer(TRIM) + DIVIDER + s.mux_4to1() + s.retime_flop(*flop)
                + s.retime_latch(*LATCH) + s.serializer_2to1_timed(*serializer) + (logic or logic_standin())
                + (tree or tree_standin()) + s.phase_detector_inputs())

    def edit(body):
        body = fixtures(body)
        return body.replace(PHASE_LINE, phases) if phases else body
    return run("latch_tree.sp", standins, edit=edit)


PHASE_LINE = ".param phase_d_i=0 phase_d_q=0 phase_q=0 duty_i=64 duty_q=64 skew_q=64"


@pytest.fixture(scope="module")
def known():
    figures, _ = run_tree()
    return figures


def test_setup_and_hold_come_from_this_run(known):
    assert known["flop_setup_ps"] == pytest.approx(12, abs=1)
    assert known["flop_hold_ps"] == pytest.approx(-7, abs=1)
    assert known["latch_setup_ps"] == pytest.approx(14, abs=1)
    assert known["latch_hold_ps"] == pytest.approx(-9, abs=1)
    assert known["serializer_setup_ps"] == pytest.approx(9, abs=1)
    assert known["serializer_hold_ps"] == pytest.approx(-4, abs=1)


def test_known_tc_and_retiming_margins(known):
    setup, hold = known["flop_setup_ps"], known["flop_hold_ps"]
    assert known["tc_min_ps"] == pytest.approx(30, abs=0.5)
    assert known["tc_max_ps"] == pytest.approx(37, abs=0.5)
    assert known["held_r3_min_ps"] == pytest.approx(95, abs=0.5)
    assert known["margin_s0_setup_ps"] == pytest.approx(80 + S0_CLOCK_DELAY - 37 - setup, abs=0.5)
    assert known["margin_s0_hold_ps"] == pytest.approx(30 + 80 - S0_CLOCK_DELAY - hold, abs=0.5)
    assert known["margin_s1_setup_ps"] == pytest.approx(120 - 37 - setup, abs=0.5)
    assert known["margin_s2_hold_ps"] == pytest.approx(30 - hold, abs=0.5)
    assert known["margin_latch_hold_ps"] == pytest.approx(30 - known["latch_hold_ps"], abs=0.5)
    assert known["margin_s3_setup_ps"] == pytest.approx(200 - 95 - setup, abs=0.5)
    assert known["margin_s3_hold_ps"] == pytest.approx(95 - 40 - hold, abs=0.5)


def test_phase_errors_move_the_retiming_edges(known):
    # E1 moves ck180 and ck90 rising 4 ps later and ck270 rising not at all, and the stand-in tree
    # keeps its streams on ck0
    figures, _ = run_tree(phases=PHASE_LINE.replace("phase_d_i=0 phase_d_q=0 phase_q=0",
                                                    "phase_d_i=4p phase_d_q=-4p phase_q=4p"))
    for name, moved in (("margin_s0_setup_ps", 4), ("margin_s0_hold_ps", -4), ("margin_s1_setup_ps", 0),
                        ("margin_s3_setup_ps", 4), ("margin_s3_hold_ps", -4), ("margin_s2_hold_ps", 0)):
        assert figures[name] - known[name] == pytest.approx(moved, abs=0.5), name


def test_deck_has_one_phase_line():
    assert bench_body("latch_tree.sp").splitlines().count(PHASE_LINE) == 1


def test_known_handoff_margins(known):
    # d moves 25 ps after c1 rises; c1b rises 320 ps after c1 (6 ps PWL edges, 50% at the nominal time)
    assert known["handoff_edges"] > 20
    assert known["handoff_setup_slack_ps"] == pytest.approx(320 - LAUNCH_DELAY, abs=0.5)
    assert known["handoff_hold_slack_ps"] == pytest.approx(320 + LAUNCH_DELAY, abs=0.5)
    assert known["margin_handoff_setup_ps"] == pytest.approx(320 - LAUNCH_DELAY - 9, abs=1)
    assert known["margin_handoff_hold_ps"] == pytest.approx(320 + LAUNCH_DELAY + 4, abs=1)


@pytest.mark.parametrize("tc, worst", [((30, 37, 33, 35), "margin_s0_setup_ps"),
                                       ((37, 30, 35, 33), "margin_s0_setup_ps"),
                                       ((12, 37, 33, 35), "margin_s2_hold_ps"),
                                       ((37, 35, 33, 12), "margin_s2_hold_ps")])
def test_timing_margin_is_the_worst(tc, worst):
    figures, _ = run_tree(tree=tree_standin(tc=tc))
    margins = {name: value for name, value in figures.items() if name.startswith("margin_")}
    assert len(margins) == 12
    assert min(margins, key=margins.get) == worst
    assert figures["timing_margin_ps"] == pytest.approx(margins[worst], abs=1e-6)
    if worst == "margin_s0_setup_ps":
        expected = 80 + S0_CLOCK_DELAY - max(tc) - figures["flop_setup_ps"]
    else:
        expected = min(tc) - figures["flop_hold_ps"]
    assert figures["timing_margin_ps"] == pytest.approx(expected, abs=0.5)


def test_known_latency_and_order(known):
    assert known["tree_latency_edges"] > 0
    assert known["tree_latency_ps"] == pytest.approx(LATENCY, abs=0.5)
    assert known["stream_change_margin_ps"] == pytest.approx(20, abs=0.5)
    assert known["stream_slot_violations"] == 0
    assert known["order_bit_errors"] == 0
    assert known["order_bits_compared"] == 40


def test_later_launch_moves_both_handoff_margins():
    figures, _ = run_tree(logic=logic_standin(delay=60))
    assert figures["handoff_setup_slack_ps"] == pytest.approx(260, abs=0.5)
    assert figures["handoff_hold_slack_ps"] == pytest.approx(380, abs=0.5)
    # latency runs from the launching c1 edge, not from the change of d
    assert figures["tree_latency_ps"] == pytest.approx(LATENCY, abs=0.5)


def test_latency_one_period_longer():
    figures, _ = run_tree(tree=tree_standin(latency=LATENCY + 160))
    assert figures["tree_latency_ps"] == pytest.approx(LATENCY + 160, abs=0.5)
    assert figures["order_bit_errors"] == 0


def test_worst_serializer_polarity_is_taken():
    figures, _ = run_tree(serializer=(4, 9))
    assert figures["serializer_setup_ps"] == pytest.approx(9, abs=1)
    assert figures["serializer_hold_ps"] == pytest.approx(-4, abs=1)


def test_swapped_streams_are_caught():
    figures, _ = run_tree(tree=tree_standin(swap=True))
    assert figures["order_bit_errors"] > 0
    assert figures["tree_latency_edges"] == 0
    assert figures["tree_latency_ps"] < 0


def test_change_late_in_slot_is_caught():
    figures, _ = run_tree(tree=tree_standin(latency=LATENCY + 16))
    assert figures["stream_change_margin_ps"] == pytest.approx(4, abs=0.5)
    assert figures["stream_slot_violations"] > 0


def test_missing_held_stream_fails():
    figures, _ = run_tree(tree=tree_standin(drop="r3_held"))
    assert figures["timing_margin_ps"] < 0


def test_logic_that_never_launches_fails():
    figures, _ = run_tree(logic=logic_standin(stuck=True))
    assert figures["handoff_edges"] == 0
    assert figures["timing_margin_ps"] < 0
    assert figures["tree_latency_ps"] < 0
