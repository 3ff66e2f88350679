"""Known-answer checks of the model bench's measurements."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/model"))

import charz  # noqa: E402
import measure  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402


def linear_leg(low, high):
    """A leg whose conductance rises evenly from 1/low at code 127 ... to 1/high at code 0."""
    return 1.0 / np.linspace(1.0 / high, 1.0 / low, measure.CODES)


# leg resistance

def test_pull_up_leg_from_a_known_resistor():
    current = np.full(3, 0.175 / 800)
    r = measure.leg_resistance("pu", np.full(3, 0.7), np.full(3, 0.525), current)
    assert r == pytest.approx(800, rel=1e-9)


def test_pull_down_leg_from_a_known_resistor():
    r = measure.leg_resistance("pd", np.full(3, 0.7), np.full(3, 0.175), np.full(3, -0.175 / 600))
    assert r == pytest.approx(600, rel=1e-9)


def test_current_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError):
        measure.leg_resistance("pd", np.full(3, 0.7), np.full(3, 0.175), np.full(3, 0.175 / 600))


def test_missing_sample_fails():
    with pytest.raises(MeasurementError):
        measure.leg_resistance("pu", [0.7, 0.7], [0.525, math.nan], [1e-4, 1e-4])


def test_codes_are_read_in_their_own_hold():
    code_time = 500e-12
    time = np.arange(0, 128 * code_time, 1e-12)
    staircase = np.floor(time / code_time + 1e-6)
    (values,) = measure.sample_codes(time, [staircase], code_time, code_time - 5e-12)
    assert np.array_equal(values, np.arange(128))


def test_sweep_that_stops_early_fails():
    time = np.linspace(0, 60e-9, 100)
    with pytest.raises(MeasurementError):
        measure.sample_codes(time, [time], 500e-12, 495e-12)


# spare codes and step

def test_spare_codes_take_the_worst_table_in_either_order():
    near_top = linear_leg(600, 2000)
    near_top = near_top * 800 / near_top[120]
    near_bottom = linear_leg(600, 2000)
    near_bottom = near_bottom * 800 / near_bottom[10]
    for tables in ({"a": near_bottom, "b": near_top}, {"b": near_top, "a": near_bottom}):
        assert measure.spare_codes(tables) == (7, "b", 120)
    for tables in ({"a": near_bottom, "c": linear_leg(600, 2000)},
                   {"c": linear_leg(600, 2000), "a": near_bottom}):
        assert measure.spare_codes(tables)[:2] == (10, "a")


def test_leg_that_cannot_reach_800_ohm_has_no_spare_code():
    assert measure.spare_codes({"weak": linear_leg(900, 3000)})[0] == 0


def test_step_takes_the_largest_within_the_range_used():
    smooth = linear_leg(600, 2000)
    code = measure.nearest_code(smooth)
    jumpy = smooth.copy()
    jumpy[code + 1:] *= 0.97
    outside = smooth.copy()
    outside[code + 10:] *= 0.90
    step, leg, at = measure.trim_step({"pu": [smooth], "pd": [jumpy, outside]})
    assert leg == "pd" and at == code
    assert step == pytest.approx(abs(jumpy[code] / jumpy[code + 1] - 1) * 100, rel=1e-9)
    assert step > 3
    step, leg, _ = measure.trim_step({"pd": [outside, jumpy], "pu": [smooth]})
    assert leg == "pd" and step > 3


def test_step_of_an_even_leg():
    leg = linear_leg(600, 2000)
    code = measure.nearest_code(leg)
    step, _, _ = measure.trim_step({"pu": [leg]})
    expected = max(leg[c] / leg[c + 1] - 1 for c in range(code - 1, code + 1)) * 100
    assert step == pytest.approx(expected, rel=1e-9)
    assert 0.5 < step < 1.5


def test_table_of_the_wrong_length_fails():
    with pytest.raises(MeasurementError):
        measure.spare_codes({"short": linear_leg(600, 2000)[:100]})


# Rref and the half finger

def test_fractional_code_and_back():
    leg = linear_leg(600, 2000)
    code = measure.fractional_code(leg, 800.0)
    assert measure.at_code(leg, code) == pytest.approx(800.0, rel=1e-9)
    conductance = 1.0 / leg
    assert code == pytest.approx((1 / 800 - conductance[0]) / (conductance[1] - conductance[0]), rel=1e-9)


def test_target_outside_the_range_fails():
    with pytest.raises(MeasurementError):
        measure.fractional_code(linear_leg(600, 2000), 500.0)


def test_half_finger_adds_half_a_code_step():
    leg = linear_leg(600, 2000)
    half = measure.half_finger_estimate(leg)
    assert 1 / half[40] == pytest.approx((1 / leg[40] + 1 / leg[41]) / 2, rel=1e-12)
    assert 1 / half[127] - 1 / leg[127] == pytest.approx((1 / leg[127] - 1 / leg[126]) / 2, rel=1e-9)
    assert (half < leg).all()


# model against transistors

@pytest.mark.parametrize("model, transistors, expected", [
    (90.0, 100.0, 10.0), (110.0, 100.0, 10.0), (50.0, 100.0, 50.0), (200.0, 100.0, 100.0),
    (-30.0, -20.0, 50.0), (0.66, 0.6, 10.0)])
def test_error_percent(model, transistors, expected):
    assert measure.error_pct(model, transistors) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("model, transistors", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)])
def test_error_percent_without_a_reference_fails(model, transistors):
    with pytest.raises(MeasurementError):
        measure.error_pct(model, transistors)


# edges and the channel step

def single_pole(time, tau):
    return 1 - np.exp(-time / tau)


def test_rising_edge_of_a_known_ramp():
    time = np.arange(0, 200e-12, 0.1e-12)
    ramp = np.clip((time - 50e-12) / 20e-12, 0, 1) * 0.4 - 0.2
    rising, rise, middle = measure.edge(time, ramp, 20e-12, 150e-12)
    assert rising
    assert rise == pytest.approx(12e-12, rel=1e-3)
    assert middle == pytest.approx(60e-12, rel=1e-3)


def test_falling_edge_is_told_apart():
    time = np.arange(0, 200e-12, 0.1e-12)
    ramp = 0.2 - np.clip((time - 50e-12) / 20e-12, 0, 1) * 0.4
    rising, rise, _ = measure.edge(time, ramp, 20e-12, 150e-12)
    assert not rising
    assert rise == pytest.approx(12e-12, rel=1e-3)


def test_flat_waveform_has_no_edge():
    time = np.arange(0, 200e-12, 0.1e-12)
    with pytest.raises(MeasurementError):
        measure.edge(time, np.zeros_like(time), 20e-12, 150e-12)


def test_ramp_through_a_pole_is_fitted_back():
    time = np.arange(0, 300e-12, 0.05e-12)
    step = single_pole(time, 5e-12)
    response = measure.ramp_response(time, step, 15e-12)
    # analytic ramp response of a single pole, for the response itself
    exact = np.where(time < 15e-12, time - 5e-12 * (1 - np.exp(-time / 5e-12)),
                     15e-12 - 5e-12 * np.exp(-time / 5e-12) * (np.exp(15e-12 / 5e-12) - 1)) / 15e-12
    assert np.max(np.abs(response - exact)) < 1e-3
    rise, _ = measure.ramp_edge(time, step, 15e-12, 60e-12, 100e-12)
    assert measure.fit_ramp(time, step, rise, 60e-12, 100e-12) == pytest.approx(15e-12, rel=1e-3)
    double, _ = measure.ramp_edge(time, step, 30e-12, 60e-12, 100e-12)
    assert measure.fit_ramp(time, step, double, 60e-12, 100e-12) == pytest.approx(30e-12, rel=1e-3)


def test_edge_faster_than_the_network_fails():
    time = np.arange(0, 300e-12, 0.05e-12)
    with pytest.raises(MeasurementError):
        measure.fit_ramp(time, single_pole(time, 5e-12), 2e-12, 60e-12, 100e-12)


def test_step_that_has_not_settled_fails():
    assert measure.settled_error_pct(0.4616, 0.4617, 0.2) == pytest.approx(-0.0217, rel=1e-2)
    with pytest.raises(MeasurementError):
        measure.settled_error_pct(0.4545, 0.4617, 0.2)
    with pytest.raises(MeasurementError):
        measure.settled_error_pct(math.nan, 0.4617, 0.2)


def test_uniform_grid_from_zero():
    time = np.array([0, 1e-12, 3e-12, 4e-12])
    grid, value = measure.uniform(time, time * 2, 0.5e-12, 4e-12)
    assert grid.size == 9 and value[3] == pytest.approx(3e-12)
    with pytest.raises(MeasurementError):
        measure.uniform(time, time, 0.5e-12, 5e-12)


def stream_levels(line):
    """(times, levels) of one PWL stream source, levels as 0 or 1."""
    assert line.endswith(f" td={{{charz.EDGE_DELAY_PARAMETER}}}")
    points = line[line.index("(") + 1:line.rindex(")")].split()
    times = [float(value) for value in points[0::2]]
    levels = [0 if value == "0" else 1 for value in points[1::2]]
    return np.array(times), np.array(levels)


def test_streams_change_only_in_their_change_slot():
    for line in charz.edge_deck_stimulus():
        stream = int(line[2])
        times, _ = stream_levels(line)
        for before, after in zip(times[1::2], times[2::2]):
            middle = (before + after) / 2 - charz.EDGE_PHASE_ORIGIN
            assert math.floor(middle / charz.UI) % 4 == (stream + 2) % 4
            assert middle / charz.UI % 1 == pytest.approx(0.5)


def test_main_slots_carry_the_frame_bits():
    for line in charz.edge_deck_stimulus():
        stream = int(line[2])
        times, levels = stream_levels(line)
        for frame, bit in enumerate(charz.EDGE_FRAMES):
            slot_middle = charz.EDGE_PHASE_ORIGIN + (4 * frame + stream + 0.5) * charz.UI
            assert np.interp(slot_middle, times, levels) == bit


def test_thevenin_edge_from_pad_edges_behind_a_pole():
    time = np.arange(0, 400e-12, 0.1e-12)
    near = 0.55 * single_pole(time, 7e-12)
    rise, middle = measure.ramp_edge(time, near, 13e-12, charz.EDGE_WINDOW_BEFORE,
                                     charz.EDGE_WINDOW_AFTER)
    edges = [(True, rise, 90e-12), (False, rise, 91e-12)]
    ramp, offset, pad_rise = charz.thevenin_edge(edges, time, near)
    assert ramp == pytest.approx(13e-12, rel=1e-3)
    assert pad_rise == pytest.approx(rise)
    # a 13 ps ramp through a 7 ps pole reaches half way when t - 7 ps (1 - exp(-t / 7 ps)) = 6.5 ps
    low, high = 0.0, 13e-12
    for _ in range(60):
        middle = (low + high) / 2
        if middle - 7e-12 * (1 - math.exp(-middle / 7e-12)) < 6.5e-12:
            low = middle
        else:
            high = middle
    assert offset == pytest.approx(low - 6.5e-12, rel=1e-2)


def test_comparator_offset_is_the_trip_point_turned():
    params = charz.comparator_params({"cmp_trim_bits": 7, "cmp_trim_step_mv": 0.8,
                                      "cmp_trim_range_mv": 50.0, "cmp_offset_mv": 2.5})
    assert params == pytest.approx({"cmp_trim_step": 0.8e-3, "cmp_trim_bits": 7, "cmp_offset": -2.5e-3})
    # the model decides on inp - inn + cmp_offset, so at the trip point it sits exactly at zero
    assert 2.5e-3 + params["cmp_offset"] == pytest.approx(0)


@pytest.mark.parametrize("figures", [{"cmp_trim_bits": 6.5, "cmp_trim_step_mv": 1.0},
                                     {"cmp_trim_bits": 7, "cmp_trim_step_mv": -1.0},
                                     {"cmp_trim_bits": 7, "cmp_trim_step_mv": 1.0, "cmp_offset_mv": math.nan}])
def test_comparator_figures_that_make_no_sense_fail(figures):
    with pytest.raises(charz.BenchError):
        charz.comparator_params(figures)


def test_tap_figures_become_model_parameters():
    taps = {"delay_pre_ps": 90.0, "delay_main_ps": 130.0, "delay_post_ps": 171.0, "slot_edge_0_ps": 2.0,
            "slot_edge_1_ps": 0.0, "slot_edge_2_ps": -1.0, "slot_edge_3_ps": 3.0, "rise_skew_ps": -1.5}
    params = charz.tap_params(taps, 6e-12)
    assert params["delay_pre"] == pytest.approx(84e-12)
    assert params["delay_main"] == pytest.approx(124e-12)
    assert params["delay_post"] == pytest.approx(165e-12)
    assert [params[f"slot_edge_{slot}"] for slot in range(4)] == pytest.approx(
        [1e-12, -1e-12, -2e-12, 2e-12])
    assert params["rise_skew"] == pytest.approx(-1.5e-12)


def test_word_latency_adds_two_ui_and_the_main_tap():
    assert charz.word_latency(950.0, 84e-12) == pytest.approx(950e-12 + 80e-12 + 84e-12)


def edge_deck_run(tmp_path, monkeypatch, printed, delay, pad_delay=70e-12):
    """driver_edge on a fake deck: k0 crosses mid-rail `delay` after each bench crossing, and the pad
    moves to each frame's bit `pad_delay` after the k0 edge that opens its main slot 0."""
    time = np.arange(0, 1.8e-9, 0.25e-12)
    frame = 4 * charz.UI
    phase = np.zeros_like(time)
    for n in range(12):
        start = charz.EDGE_PHASE_ORIGIN + delay + n * frame
        phase = np.where((time >= start) & (time < start + 80e-12), 0.7, phase)
    near = np.full_like(time, -0.3)
    level = -0.3
    for index, bit in enumerate(charz.EDGE_FRAMES):
        new = 0.3 if bit else -0.3
        if new != level:
            centre = charz.EDGE_PHASE_ORIGIN + delay + index * frame + pad_delay
            ramp = np.clip((time - centre + 5e-12) / 10e-12, 0, 1)
            near = np.where(time >= centre - 5e-12, level + (new - level) * ramp, near)
            level = new

    def fake_run(corner, name, text, done_mark=None, may_fail=()):
        folder = tmp_path / name
        folder.mkdir()
        np.savetxt(folder / "edge.txt", np.column_stack([time, near, time, phase]))
        return folder, printed, ""

    monkeypatch.setattr(charz, "run_deck", fake_run)
    corner = charz.Corner("tt", 0.7, 1.0, 1.0, tmp_path / "header.sp", tmp_path / "cells.sp", tmp_path)
    return charz.driver_edge(corner, 47, 54)


@pytest.mark.parametrize("delay", [47e-12, 77e-12])
def test_edges_count_from_the_k0_edge_after_the_phase_buffers(tmp_path, monkeypatch, delay):
    edges = edge_deck_run(tmp_path, monkeypatch, {"phase_delay_ps": delay * 1e12}, delay)
    transitions = charz.edge_transitions()
    assert [rising for rising, _, _ in edges] == [rising for _, rising in transitions]
    for _, rise, at in edges:
        assert at == pytest.approx(70e-12, abs=0.3e-12)
        assert rise == pytest.approx(6e-12, abs=0.3e-12)


@pytest.mark.parametrize("printed", [{}, {"phase_delay_ps": 0.0}, {"phase_delay_ps": 200.0}])
def test_edge_deck_without_a_phase_delay_fails(tmp_path, monkeypatch, printed):
    with pytest.raises(charz.BenchError):
        edge_deck_run(tmp_path, monkeypatch, printed, 60e-12)
