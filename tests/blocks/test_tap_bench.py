"""Known-answer tests of the tap bench measurement, run around ideal stand-ins."""
import re

import pytest

import standins as s
from harness import bench_body, run
from tura import bench_streams

FIGURES = ("delay_pre_ps", "delay_main_ps", "delay_post_ps", "tap_spacing_error_ps", "rise_skew_ps",
           "slot_edge_0_ps", "slot_edge_1_ps", "slot_edge_2_ps", "slot_edge_3_ps")


def fine_steps(body):
    """The stand-ins' adc bridges add up to one time step of jitter, so they run at 0.2 ps, the first
    run that finds the trim delay as well."""
    body = re.sub(r"^tran 1p 360p 0 2p uic$", "tran 0.2p 360p 0 0.2p uic", body, flags=re.M)
    return re.sub(r"^\.tran 1p (\S+) 0 2p uic$", r".tran 0.2p \1 0 0.2p uic", body, flags=re.M)


def taps_run(mux=None, buffer_ps=20, extra="", edit=None, trim_ps=40):
    """The bench's streams change 25 ps into a slot and the post mux's slot before it closes a buffer
    delay after the slot starts, so the stand-ins take their data 12 ps later, as the transistor mux's
    inverters do."""
    standins = (s.clock_buffer(buffer_ps) + s.phase_buffer(trim_ps) + s.divider_tspc(20) + s.retime_flop(5, 5) +
                s.retime_latch(5, 5) +
                (mux or s.mux_4to1(data_delay_ps=12)) + s.driver_cell(r_pu="800", r_pd="800", pin_cap_ff=(0.4, 0.4),
                                                      other_pin_cap_ff=0.4) + s.phase_detector_inputs() + extra)

    def change(body):
        body = fine_steps(body)
        return edit(body) if edit else body
    figures, _ = run("taps.sp", standins, change)
    return figures


def renamed(text, old, new):
    return text.replace(f".subckt {old} ", f".subckt {new} ").replace(f".ends {old}", f".ends {new}")


@pytest.fixture(scope="module")
def ideal():
    return taps_run()


def test_ideal_taps_line_up(ideal):
    for name in FIGURES:
        assert name in ideal
    assert ideal["tap_spacing_error_ps"] == pytest.approx(0.0, abs=0.3)
    assert ideal["rise_skew_ps"] == pytest.approx(0.0, abs=0.3)
    for slot in range(4):
        assert ideal[f"slot_edge_{slot}_ps"] == pytest.approx(0.0, abs=0.3)
    assert ideal["delay_pre_ps"] == pytest.approx(ideal["delay_main_ps"], abs=0.3)
    assert ideal["delay_post_ps"] == pytest.approx(ideal["delay_main_ps"], abs=0.3)
    # a 40 ps trim line, a 20 ps buffer line, the stand-in mux (about 10 ps) and the pad's 25 ohm and
    # 200 fF
    assert 65 < ideal["delay_main_ps"] < 85


@pytest.mark.parametrize("change", [{"buffer_ps": 30}, {"trim_ps": 50}])
def test_delay_counts_from_the_bench_phase(ideal, change):
    figures = taps_run(**change)
    for tap in ("pre", "main", "post"):
        assert figures[f"delay_{tap}_ps"] - ideal[f"delay_{tap}_ps"] == pytest.approx(10.0, abs=0.3)
    assert figures["tap_spacing_error_ps"] == pytest.approx(0.0, abs=0.3)


@pytest.mark.parametrize("late_pre, late_post", [(3.0, 2.0), (2.0, 3.0)])
def test_spacing_error_is_the_worse_neighbour(ideal, late_pre, late_post):
    # the pre and post instances get stand-ins of their own, later by the given times
    extra = (renamed(s.mux_4to1(q_rise_ps=2 + late_pre, q_fall_ps=2 + late_pre, qb_rise_ps=2 + late_pre,
                                qb_fall_ps=2 + late_pre, data_delay_ps=12), "mux_4to1", "mux_late_pre") +
             renamed(s.mux_4to1(q_rise_ps=2 + late_post, q_fall_ps=2 + late_post, qb_rise_ps=2 + late_post,
                                qb_fall_ps=2 + late_post, data_delay_ps=12), "mux_4to1", "mux_late_post"))

    def edit(body):
        body = re.sub(r"^(xpre .*) mux_4to1$", r"\1 mux_late_pre", body, flags=re.M)
        return re.sub(r"^(xpost .*) mux_4to1$", r"\1 mux_late_post", body, flags=re.M)
    figures = taps_run(extra=extra, edit=edit)
    assert figures["delay_pre_ps"] - ideal["delay_pre_ps"] == pytest.approx(late_pre, abs=0.3)
    assert figures["delay_post_ps"] - ideal["delay_post_ps"] == pytest.approx(late_post, abs=0.3)
    assert figures["delay_main_ps"] == pytest.approx(ideal["delay_main_ps"], abs=0.3)
    assert figures["tap_spacing_error_ps"] == pytest.approx(3.0, abs=0.3)


def test_late_phase_moves_one_slot_boundary(ideal):
    # ck90 through a phase buffer 4 ps slower: boundary 1 is 4 ps late, 3 ps against the mean of the four
    extra = renamed(s.phase_buffer(44), "phase_buffer", "phase_buffer_late")

    def edit(body):
        return re.sub(r"^(xbuf90 .*) phase_buffer$", r"\1 phase_buffer_late", body, flags=re.M)
    figures = taps_run(extra=extra, edit=edit)
    assert figures["slot_edge_1_ps"] == pytest.approx(3.0, abs=0.3)
    for slot in (0, 2, 3):
        assert figures[f"slot_edge_{slot}_ps"] == pytest.approx(-1.0, abs=0.3)
    assert figures["tap_spacing_error_ps"] == pytest.approx(0.0, abs=0.3)


@pytest.mark.parametrize("rise, fall, skew", [(5.0, 2.0, 3.0), (2.0, 5.0, -3.0)])
def test_rise_skew_sign(rise, fall, skew):
    # q rising and qb falling late make the pad's rising edges late
    figures = taps_run(s.mux_4to1(q_rise_ps=rise, q_fall_ps=fall, qb_rise_ps=fall, qb_fall_ps=rise, data_delay_ps=12))
    assert figures["rise_skew_ps"] == pytest.approx(skew, abs=0.3)
    assert figures["tap_spacing_error_ps"] == pytest.approx(0.0, abs=0.3)


def test_dead_main_mux_gives_no_figures():
    figures = taps_run(s.mux_4to1(q_net="open_q", qb_net="open_qb", data_delay_ps=12))
    for name in FIGURES:
        assert name not in figures


def test_change_list_follows_the_pattern():
    body = bench_body("taps.sp")
    slots = [int(x) for x in re.search(r"^compose change_slot values (.*)$", body, re.M).group(1).split()]
    rises = [int(x) for x in re.search(r"^compose change_rise values (.*)$", body, re.M).group(1).split()]
    expected_slots, expected_rises = [], []
    for tap, bits in bench_streams.taps_streams().items():
        sent = bench_streams.tap_bits(bits, tap)
        changes = [n for n in range(1, len(sent)) if sent[n] != sent[n - 1]]
        expected_slots += changes
        expected_rises += [sent[n] for n in changes]
    assert (slots, rises) == (expected_slots, expected_rises)
    # the three taps change at the same boundaries in the same directions
    assert [n % 4 for n in slots[:8]] == [n % 4 for n in slots[8:16]] == [n % 4 for n in slots[16:]]
    assert rises[:8] == rises[8:16] == rises[16:]
