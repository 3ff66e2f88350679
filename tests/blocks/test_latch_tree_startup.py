"""Known-answer tests of the latch-tree start-up bench, with ideal clocks and streams in place of the tree."""
import sys

import pytest

import standins as s
from harness import ROOT, run

sys.path.insert(0, str(ROOT / "tools"))
from tura import prbs  # noqa: E402

REFERENCE = [int(bit) for bit in prbs.reference("prbs7")[:64]]
T_REF = 20.0  # first ck0 crossing through the buffer stand-ins, which have no delay, ps
BITS = 140
SHIFT = 12  # alignment of the stand-in streams against the two words; bit 0 of a half word on s0
FIRST = 30  # first ordered bit in state 0

# A state that never orders runs to the deck's limit of 130 bits. The fault cases stop at 90, which
# still leaves a good tree room to order in its latest state (bit 58 and the 24-bit window).
DECK_LIMIT = "let limit = 130\n"
FAULT_LIMIT = 90


BUFFER = """.subckt clock_buffer in out vdd vss
eout out vss in vss 1
rmid mid vss 1meg
.ends clock_buffer
"""


def divider(forced=True):
    """Divide-by-2 that starts in the state the bench puts on z: a pulse from 1 to 12 ps sets or clears
    its flop from z, and q and qb show z until 13 ps. The pulse also covers the toggle that XSPICE makes
    when a clock starts high. With forced=False it starts low whatever z holds."""
    start = "v(z) > 0.35" if forced else "0"
    return f""".subckt divider_tspc clk q qb vdd vss
{s.BRIDGES}.model sa_toggle d_dff(clk_delay=5p set_delay=0.5p reset_delay=0.5p rise_delay=1e-13 fall_delay=1e-13 ic=0)
.model sa_and d_and(rise_delay=1e-13 fall_delay=1e-13)
.model sa_inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
.model sa_flat dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise=1p t_fall=1p)
rx x vss 1meg
ry y vss 1meg
rs1 s1 vss 1meg
rs2 s2 vss 1meg
rs3 s3 vss 1meg
rzb zb vss 1meg
cz z vss 1f
rz z vss 1g
bhigh high vss V={start} ? 0.7 : 0
vload load vss pwl(0 0 1p 0 1.5p 0.7 12p 0.7 12.5p 0)
vready ready vss pwl(0 0 13p 0 13.5p 0.7)
ain [clk high load] [ck level pulse] sa_in
alow level low sa_inv
aset [level pulse] set sa_and
areset [low pulse] reset sa_and
atoggle qbd ck set reset qd qbd sa_toggle
aout [qd qbd] [qa qba] sa_flat
bq q vss V=v(ready) > 0.35 ? v(qa) : v(high)
bqb qb vss V=v(ready) > 0.35 ? v(qba) : 0.7 - v(high)
.ends divider_tspc
"""


def tree(first=FIRST, steps=(4, 8, 16), swap=False, stuck=False, shift=SHIFT):
    """Streams that carry the complement of the two words up to bit `first` + the forced state's share
    and the words in order from there, whatever the clocks and data do. s3, s1 and the 32:16 phase add
    steps[0], steps[1] and steps[2] bits, so the first ordered bit of each state is known."""
    start = f"{first} + {steps[0]}*s3 + {steps[1]}*s1 + {steps[2]}*phase"
    order = [0, 2, 1, 3] if swap else [0, 1, 2, 3]
    lines = [".subckt latch_tree " + " ".join(f"d{i}" for i in range(16))
             + " c1 c1b c3 c3b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vdd vss",
             "rck180 ck180_late vss 1meg"]
    for j in range(4):
        points = []
        for n in range(j, BITS, 4):
            bit = REFERENCE[(shift + n - j + order[j]) % 64]
            ordered = f"max(0, min(1, {n} + 1 - ({start})))"
            level = "0" if stuck else f"{{0.7*({1 - bit} + {2 * bit - 1}*{ordered})}}"
            at = T_REF + 40 * n - 60
            if at < 2 or not points:
                points = [(0.0, level)]
            else:
                points += [(at - 1, points[-1][1]), (at + 1, level)]
        text = " ".join(f"{at:.0f}p {level}" for at, level in points)
        lines.append(f"vs{j} s{j} vss pwl({text})")
    lines.append(".ends latch_tree")
    return "\n".join(lines) + "\n"


def fault_limit(body):
    assert body.count(DECK_LIMIT) == 1
    return body.replace(DECK_LIMIT, f"let limit = {FAULT_LIMIT}\n")


def run_startup(tree_text=None, forced=True, edit=None):
    parent = (ROOT / "spice" / "clock_divider.sp").read_text()
    standins = BUFFER + s.phase_buffer(0) + divider(forced) + parent + s.mux_4to1() + (tree_text or tree())
    return run("latch_tree_startup.sp", standins, edit)


def expected_first(steps=(4, 8, 16)):
    return [FIRST + steps[0] * (state % 2) + steps[1] * (state // 2 % 2) + steps[2] * (state // 8)
            for state in range(16)]


@pytest.fixture(scope="module")
def known():
    return run_startup()


def test_every_state_is_forced_and_ordered(known):
    figures, _ = known
    assert figures["startup_states"] == 16
    assert figures["startup_forced_state_errors"] == 0
    assert figures["startup_order_errors"] == 0


def test_known_first_bits_and_spread(known):
    figures, output = known
    first = expected_first()
    assert figures["startup_first_bit_min_ui"] == min(first)
    assert figures["startup_first_bit_max_ui"] == max(first)
    assert figures["startup_spread_ui"] == max(first) - min(first)
    for state, bit in enumerate(first):
        assert f"state {state} first ordered bit {bit} UI" in output


def test_other_steps_give_their_spread():
    figures, _ = run_startup(tree(steps=(8, 4, 0)))
    assert figures["startup_order_errors"] == 0
    assert figures["startup_spread_ui"] == 12


def test_swapped_streams_are_caught():
    figures, _ = run_startup(tree(swap=True), edit=fault_limit)
    assert figures["startup_order_errors"] > 0


def test_bits_one_lane_off_are_caught():
    figures, _ = run_startup(tree(shift=SHIFT + 1), edit=fault_limit)
    assert figures["startup_order_errors"] > 0


def test_streams_that_never_move_fail():
    figures, _ = run_startup(tree(stuck=True), edit=fault_limit)
    assert figures["startup_order_errors"] > 0


def test_divider_that_ignores_the_forced_state_fails():
    figures, _ = run_startup(forced=False)
    assert figures["startup_forced_state_errors"] > 0
    assert figures["startup_order_errors"] > 0


# the command, which runs one state a deck

sys.path.insert(0, str(ROOT / "benches/blocks"))
import latch_tree_startup as command  # noqa: E402


@pytest.mark.parametrize("state", [0, 5, 14])
def test_deck_cut_to_one_state_gives_that_state(state):
    figures, output = run_startup(edit=lambda body: command.state_deck(body, state))
    assert figures["startup_states"] == 1
    assert figures["startup_first_bit_min_ui"] == figures["startup_first_bit_max_ui"] == expected_first()[state]
    assert figures["startup_order_errors"] == 0
    assert output.count(" first ordered bit ") == 1
    assert f"state {state} first ordered bit {expected_first()[state]} UI" in output


def test_deck_without_the_state_lines_is_refused():
    with pytest.raises(command.charz.BenchError):
        command.state_deck("title\n.control\nlet states = 16\n.endc\n", 3)


def state_log(state=5, first=38, errors=0, forced=0, states=1, temperature=25, line=None, extra=""):
    line = line or f"state {state} first ordered bit {first} UI after the first ck0 edge with {errors} order errors"
    return "\n".join([f"Doing analysis at TEMP = {temperature:.6f} and TNOM = 27.000000",
                      "tref                =  3.178998e-11", "level_c3            =  7.009407e-01",
                      "level_c1            =  4.797093e-03", "level_cw            =  1.136753e-05",
                      f"startup_states = {states:e}", f"startup_order_errors = {errors:e}",
                      f"startup_forced_state_errors = {forced:e}", f"startup_first_bit_min_ui = {first:e}",
                      f"startup_first_bit_max_ui = {first:e}", "startup_spread_ui = 0.000000e+00",
                      line, extra, "ngspice-45 done"])


FORCED = {"tref": 3.178998e-11, "level_c3": 7.009407e-01, "level_c1": 4.797093e-03, "level_cw": 1.136753e-05}


def test_state_log_gives_its_figures():
    assert command.read_state(state_log(), 5, 25.0) == (0, 0, 38, FORCED)
    assert command.read_state(state_log(errors=24, forced=1, first=90), 5, 25.0) == (24, 1, 90, FORCED)


@pytest.mark.parametrize("log", [
    state_log().replace("startup_first_bit_min_ui", "startup_first_bit_lo"),
    state_log(states=16),
    state_log(line="state 6 first ordered bit 38 UI after the first ck0 edge with 0 order errors"),
    state_log(line="state 5 first ordered bit 42 UI after the first ck0 edge with 0 order errors"),
    state_log(temperature=125),
    state_log().replace("Doing analysis", "Analysis"),
    state_log().replace("level_c1 ", "level_c2 "),
    state_log(extra="Warning : IC on non-existent node xdiv.xdiv_c3.x"),
    state_log(extra="Warning from checkvalid: s3 is not 0 or 1"),
])
def test_garbled_or_suspect_state_log_fails(log):
    with pytest.raises(command.charz.BenchError):
        command.read_state(log, 5, 25.0)


def test_summary_takes_the_worst_state_in_either_order():
    states = [(0, 0, 20 + state, {"tref": 3e-11 + state * 1e-14}) for state in range(command.STATES)]
    late = list(states)
    late[3] = (2, 1, 51, {"tref": 1e-11})
    lines = command.summary(late)
    assert lines[:4] == ["tref = 3.000000e-11", "tref = 3.001000e-11", "tref = 3.002000e-11", "tref = 1.000000e-11"]
    assert lines[command.STATES + 3] == "state 3 first ordered bit 51 UI after the first ck0 edge with 2 order errors"
    assert lines[-6:] == ["startup_states = 16", "startup_order_errors = 2", "startup_forced_state_errors = 1",
                          "startup_first_bit_min_ui = 20", "startup_first_bit_max_ui = 51", "startup_spread_ui = 31"]
    early = list(reversed(states))
    early[12] = (24, 0, 7, {})
    assert command.summary(early)[-5:] == ["startup_order_errors = 24", "startup_forced_state_errors = 0",
                                           "startup_first_bit_min_ui = 7", "startup_first_bit_max_ui = 35",
                                           "startup_spread_ui = 28"]


def test_summary_of_too_few_states_fails():
    with pytest.raises(command.charz.BenchError):
        command.summary([(0, 0, 20, {})] * (command.STATES - 1))
