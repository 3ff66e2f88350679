"""Known-answer tests of the mux_4to1 bench measurements, run around ideal stand-ins."""
import pytest

import standins as s
from harness import run


def mux_bench(**options):
    return run("mux_4to1.sp", s.clock_buffer(20) + s.mux_4to1(**options))


def test_mux_ideal_slots_known():
    figures, _ = mux_bench()
    assert figures["mux_bit_errors"] == 0
    assert figures["mux_glitches"] == 0
    assert figures["mux_slot_min_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["mux_slot_max_ps"] == pytest.approx(40.0, abs=0.5)
    assert figures["mux_skew_ps"] == pytest.approx(0.0, abs=0.3)
    # a 7 kohm resistor in each of the two stand-ins
    assert figures["mux_supply_ua"] == pytest.approx(2 * 700 / 7, rel=0.01)


def test_mux_late_slot_edge_moves_both_widths():
    figures, _ = mux_bench(ck0_late_ps=3)
    assert figures["mux_bit_errors"] == 0
    assert figures["mux_slot_min_ps"] == pytest.approx(37.0, abs=0.5)
    assert figures["mux_slot_max_ps"] == pytest.approx(43.0, abs=0.5)


@pytest.mark.parametrize("qb_rise, qb_fall", [(3.5, 1.0), (1.0, 3.5)])
def test_mux_skew_worst_of_both_edges(qb_rise, qb_fall):
    figures, _ = mux_bench(qb_rise_ps=2 + qb_rise, qb_fall_ps=2 + qb_fall)
    assert figures["mux_skew_ps"] == pytest.approx(3.5, abs=0.3)


def test_mux_skew_sign_ignored():
    figures, _ = mux_bench(q_rise_ps=4.5, q_fall_ps=4.5)
    assert figures["mux_skew_ps"] == pytest.approx(2.5, abs=0.3)


@pytest.mark.parametrize("rise, fall", [(10, 15), (15, 10)])
def test_mux_edge_worst_of_both(rise, fall):
    figures, _ = mux_bench(edge_rise_ps=rise, edge_fall_ps=fall)
    # 20-80% of a linear ramp is 0.6 of the ramp
    assert figures["mux_edge_ps"] == pytest.approx(0.6 * 15, abs=0.3)


def test_mux_swapped_slots_are_caught():
    figures, _ = mux_bench(swap=True)
    assert figures["mux_bit_errors"] > 0
    assert "mux_slot_min_ps" not in figures
    assert "mux_skew_ps" not in figures


@pytest.mark.parametrize("q_net, qb_net", [("open", "qb"), ("q", "open")])
def test_mux_disconnected_output_is_caught(q_net, qb_net):
    figures, _ = mux_bench(q_net=q_net, qb_net=qb_net)
    assert figures["mux_bit_errors"] > 0
    for name in ("mux_slot_min_ps", "mux_slot_max_ps", "mux_skew_ps", "mux_edge_ps", "mux_supply_ua"):
        assert name not in figures
