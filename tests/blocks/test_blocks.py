"""Known-answer tests of the clk block bench measurements, run around ideal stand-ins."""
import pytest

import standins as s
from harness import run


def buffer_standin(rise_ps, fall_ps, edge_rise_ps, edge_fall_ps, connected=True):
    out = "out" if connected else "open"
    return f""".subckt clock_buffer in out vdd vss
.model sa_in adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-13 fall_delay=1e-13)
.model sa_delay d_buffer(rise_delay={rise_ps}p fall_delay={fall_ps}p)
.model sa_out dac_bridge(out_low=0 out_high=0.7 out_undef=0.35 t_rise={edge_rise_ps}p t_fall={edge_fall_ps}p)
ain [in] [a] sa_in
adelay a b sa_delay
aout [b] [{out}] sa_out
.ends clock_buffer
"""


def test_buffer_delays_and_edges_known():
    figures, _ = run("clock_buffer.sp", buffer_standin(20, 30, 8, 14) + s.phase_buffer(40))
    # 50% of a dac ramp is half its edge after the event; the adc_bridge adds up to one step
    assert figures["buffer_delay_rise_ps"] == pytest.approx(24.0, abs=1.5)
    assert figures["buffer_delay_fall_ps"] == pytest.approx(37.0, abs=1.5)
    assert figures["buffer_edge_rise_ps"] == pytest.approx(0.6 * 8, abs=0.3)
    assert figures["buffer_edge_fall_ps"] == pytest.approx(0.6 * 14, abs=0.3)
    # the trims' 40 ps ahead of the buffer
    assert figures["phase_buffer_delay_rise_ps"] == pytest.approx(64.0, abs=1.5)
    assert figures["phase_buffer_delay_fall_ps"] == pytest.approx(77.0, abs=1.5)


def test_buffer_unconnected_output_fails():
    figures, _ = run("clock_buffer.sp", buffer_standin(20, 30, 8, 14, connected=False) + s.phase_buffer(40))
    assert "buffer_delay_rise_ps" not in figures
    assert "buffer_edge_rise_ps" not in figures


@pytest.mark.parametrize("trim_ps", [30, 80])
def test_divider_toggles_with_known_delay(trim_ps):
    figures, _ = run("divider_tspc.sp", s.clock_buffer(20) + s.phase_buffer(trim_ps) + s.divider_tspc(20))
    assert figures["divider_start_failures"] == 0
    # 20 ps and half the dac edge, plus up to 4 ps from the bridges; the buffer adds 20 ps
    assert figures["divider_delay_q_ps"] == pytest.approx(24.0, abs=2.5)
    assert figures["divider_delay_buffered_ps"] == pytest.approx(44.0, abs=2.5)


def test_divider_by_three_is_caught():
    figures, _ = run("divider_tspc.sp", s.clock_buffer(20) + s.phase_buffer(40) + s.divider_tspc(20, modulus=3))
    assert figures.get("divider_start_failures", 1) > 0


def serializer_deck(swap=False):
    return s.clock_buffer(20) + s.serializer_2to1(swap) + s.retime_flop(5, 5)


def test_serializer_order_and_delay():
    figures, _ = run("serializer_2to1.sp", serializer_deck())
    assert figures["serializer_bit_errors"] == 0
    assert figures["serializer_glitches"] == 0
    # select 20 ps and half the 4 ps dac edge, plus up to 4 ps from the bridges
    assert figures["serializer_clk_to_q_ps"] == pytest.approx(24.0, abs=2.5)


def test_serializer_swapped_inputs_are_caught():
    figures, _ = run("serializer_2to1.sp", serializer_deck(swap=True))
    assert figures["serializer_bit_errors"] > 0


@pytest.mark.parametrize("rise, fall, trim", [(12, 7, 40), (7, 12, 40), (12, 7, 90)])
def test_retime_setup_hold_worst_of_both_polarities(rise, fall, trim):
    deck = s.clock_buffer(20) + s.phase_buffer(trim) + s.retime_flop(rise, fall) + s.retime_latch(rise, fall)
    figures, _ = run("retime.sp", deck)
    # the ideal elements sample d after their input delay: setup is the longer delay, hold minus the shorter
    assert figures["flop_setup_ps"] == pytest.approx(12.0, abs=1.5)
    assert figures["flop_hold_ps"] == pytest.approx(-7.0, abs=1.5)
    assert figures["latch_setup_ps"] == pytest.approx(12.0, abs=1.5)
    assert figures["latch_hold_ps"] == pytest.approx(-7.0, abs=1.5)
    # 15 ps and half the dac edge, plus up to 4 ps from the bridges
    assert figures["flop_clk_to_q_ps"] == pytest.approx(19.0, abs=2.5)


def test_retime_dead_flop_fails():
    dead = s.retime_flop(12, 7).replace("aout [qd] [q] sa_out", "aout [qd] [nowhere] sa_out")
    figures, _ = run("retime.sp", s.clock_buffer(20) + s.phase_buffer(40) + dead + s.retime_latch(12, 7))
    assert figures.get("flop_setup_ps", 1e12) > 1e6
    assert figures.get("flop_hold_ps", 1e12) > 1e6
