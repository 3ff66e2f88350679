"""Known-answer tests of the latch_tree bench measurements, with ideal waveforms in place of the tree."""
import re

import pytest

import standins as s
from harness import ROOT, run

T0 = 120.0  # ck0 50% crossing through the ideal 20 ps buffer, ps
PERIODS = 31
ALIGN = 7


def expected_bit(m):
    position, frame = m % 16, (m // 16) % 5
    return (position >> frame) & 1 if frame < 4 else 1 - (position & 1)


def pwl(times_values):
    points = ["0 0"]
    level = 0
    for t, value in times_values:
        if value != level and t > 6:
            points += [f"{t - 3:.1f}p {level * 0.7}", f"{t + 3:.1f}p {value * 0.7}"]
            level = value
    return "pwl(" + " ".join(points) + ")"


def tree_standin(tc=(30, 37, 33, 35), held=95, phase=(15, 12, 20, 30), swap=False, drop=None):
    lines = [".subckt latch_tree " + " ".join(f"d{i}" for i in range(16))
             + " c1 c1b c3 c3b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vdd vss"]
    for j in range(4):
        toggles = [(T0 + 160 * p + tc[j], p % 2) for p in range(PERIODS)]
        lines.append(f"vr{j} r{j} vss {pwl(toggles)}")
    if drop != "r3_held":
        lines.append(f"vheld r3_held vss {pwl([(T0 + 160 * p + held, p % 2) for p in range(PERIODS)])}")
    order = [0, 2, 1, 3] if swap else [0, 1, 2, 3]
    for k in range(4):
        changes = []
        for p in range(1, PERIODS):
            n = 4 * (p - 9) + order[k]
            slot = (k + 2) % 4
            t = T0 + 160 * p + 40 * slot + phase[k] - (160 if k < 2 else 0)
            changes.append((t, expected_bit((n + ALIGN) % 80)))
        lines.append(f"vs{k} s{k} vss {pwl(changes)}")
    lines.append(".ends latch_tree")
    return "\n".join(lines) + "\n"


DIVIDER = """.subckt divider_state
rx x 0 1meg
ry y 0 1meg
rz z 0 1meg
.ends divider_state
.subckt clock_divider ck0 c3 c3b c1 c1b cw vdd vss
xdiv_c3 divider_state
xdiv_c1 divider_state
xdiv_cw divider_state
v3 c3 vss pulse(0 0.7 140p 10p 10p 150p 320p)
v3b c3b vss pulse(0.7 0 140p 10p 10p 150p 320p)
v1 c1 vss pulse(0 0.7 140p 10p 10p 310p 640p)
v1b c1b vss pulse(0.7 0 140p 10p 10p 310p 640p)
vw cw vss pulse(0 0.7 140p 10p 10p 630p 1280p)
.ends clock_divider
"""


def constants():
    text = (ROOT / "benches" / "blocks" / "latch_tree.sp").read_text()
    return {name: float(value) * 1e12
            for name, value in re.findall(r"^let (flop_setup|flop_hold|latch_setup|latch_hold) = (\S+)$",
                                          text, re.M)}


def run_tree(**options):
    return run("latch_tree.sp", s.clock_buffer(20) + DIVIDER + tree_standin(**options))


@pytest.mark.parametrize("tc", [(30, 37, 33, 35), (37, 30, 35, 33)])
def test_known_tc_margins_and_order(tc):
    figures, _ = run_tree(tc=tc)
    c = constants()
    assert figures["tc_min_ps"] == pytest.approx(30, abs=0.5)
    assert figures["tc_max_ps"] == pytest.approx(37, abs=0.5)
    assert figures["held_r3_min_ps"] == pytest.approx(95, abs=0.5)
    assert figures["margin_s0_setup_ps"] == pytest.approx(80 - 37 - c["flop_setup"], abs=0.5)
    assert figures["margin_s0_hold_ps"] == pytest.approx(30 + 80 - c["flop_hold"], abs=0.5)
    assert figures["margin_s1_setup_ps"] == pytest.approx(120 - 37 - c["flop_setup"], abs=0.5)
    assert figures["margin_s2_hold_ps"] == pytest.approx(30 - c["flop_hold"], abs=0.5)
    assert figures["margin_latch_hold_ps"] == pytest.approx(30 - c["latch_hold"], abs=0.5)
    assert figures["margin_s3_setup_ps"] == pytest.approx(200 - 95 - c["flop_setup"], abs=0.5)
    assert figures["margin_s3_hold_ps"] == pytest.approx(95 - 40 - c["flop_hold"], abs=0.5)
    assert figures["timing_margin_min_ps"] == pytest.approx(30 - c["flop_hold"], abs=0.5)
    assert figures["stream_change_margin_ps"] == pytest.approx(10, abs=0.5)
    assert figures["stream_slot_violations"] == 0
    assert figures["order_bit_errors"] == 0
    assert figures["order_bits_compared"] == 80


def test_change_late_in_slot_is_caught():
    figures, _ = run_tree(phase=(15, 12, 20, 36))
    assert figures["stream_change_margin_ps"] == pytest.approx(4, abs=0.5)
    assert figures["stream_slot_violations"] > 0


def test_change_outside_slot_is_caught():
    figures, _ = run_tree(phase=(15, 12, 20, 45))
    assert figures["stream_slot_violations"] > 0


def test_swapped_streams_are_caught():
    figures, _ = run_tree(swap=True)
    assert figures["order_bit_errors"] > 0


def test_missing_held_stream_fails():
    figures, _ = run_tree(drop="r3_held")
    assert figures.get("timing_margin_min_ps", -1) < 0
