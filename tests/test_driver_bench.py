"""Known-answer checks of the driver bench's de-emphasis, return-loss and pattern measurements."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches/driver"))

import driver_figures as figures  # noqa: E402
from tura.wave import MeasurementError  # noqa: E402

UI = 40e-12
RUN = 7


# de-emphasis

def ideal_db(post, cells=16):
    return 20 * math.log10(cells / (cells - 2 * post))


def test_ideal_levels_give_the_ideal_deemphasis():
    # 16 equal cells into a matched load: 4 post cells leave (16 - 8)/16 of the swing in a run
    assert figures.deemphasis_db(0.70, 0.35) == pytest.approx(6.0206, abs=1e-4)
    assert figures.deemphasis_db(0.70, 0.70 * 14 / 16) == pytest.approx(ideal_db(1), abs=1e-9)
    assert ideal_db(1) == pytest.approx(1.16, abs=0.005)


def test_swapped_states_give_a_negative_deemphasis():
    assert figures.deemphasis_db(0.35, 0.70) == pytest.approx(-6.0206, abs=1e-4)


@pytest.mark.parametrize("agree, disagree", [(0.0, 0.35), (0.7, 0.0), (-0.7, 0.35), (0.7, -0.35),
                                             (float("nan"), 0.35), (0.7, float("inf")),
                                             ("garbled", 0.35), (None, 0.35)])
def test_unusable_levels_fail(agree, disagree):
    with pytest.raises(MeasurementError):
        figures.deemphasis_db(agree, disagree)


def test_peak_to_peak_needs_the_high_level_above_the_low_one():
    assert figures.peak_to_peak("run", 0.2, -0.15) == pytest.approx(0.35)
    with pytest.raises(MeasurementError):
        figures.peak_to_peak("run", -0.2, 0.2)
    with pytest.raises(MeasurementError):
        figures.peak_to_peak("run", float("nan"), 0.2)


# steps between settings

def test_largest_step_of_the_ideal_settings():
    settings = [ideal_db(post) for post in range(5)]
    step, to = figures.largest_step(settings)
    assert step == pytest.approx(6.0206 - 4.0824, abs=1e-3)
    assert to == 4


def test_largest_step_is_found_in_either_order():
    assert figures.largest_step([0.0, 2.0, 2.5]) == (pytest.approx(2.0), 1)
    assert figures.largest_step([0.0, 0.5, 2.5]) == (pytest.approx(2.0), 2)


def test_a_falling_setting_counts_as_a_step():
    step, to = figures.largest_step([0.0, -1.16, -2.5])
    assert step == pytest.approx(1.34)
    assert to == 2


@pytest.mark.parametrize("settings", [[], [0.0], [1.0, 2.0, 3.0], [0.0, float("nan"), 2.5],
                                      [0.0, "x", 2.5]])
def test_unusable_settings_fail(settings):
    with pytest.raises(MeasurementError):
        figures.largest_step(settings)


# return loss and Zout

def rc_sweep(resistance, capacitance, points=32, stop=6.25e9):
    frequency = np.linspace(stop / points, stop, points)
    omega = 2 * np.pi * frequency
    return frequency, resistance / (1 + 1j * omega * resistance * capacitance)


def test_rc_load_gives_the_known_return_loss():
    # 100 ohm across 150 fF (two 300 fF pads in series): |gamma| = x / sqrt(4 + x^2), x = w R C
    frequency, zdiff = rc_sweep(100.0, 150e-15)
    x = 2 * math.pi * 6.25e9 * 100.0 * 150e-15
    expected = -20 * math.log10(x / math.sqrt(4 + x * x))
    loss, at = figures.return_loss_db(frequency, zdiff)
    assert loss == pytest.approx(expected, abs=1e-6)
    assert loss == pytest.approx(10.98, abs=0.01)
    assert at == pytest.approx(6.25e9)


def test_twice_the_capacitance_loses_return_loss():
    loss, _ = figures.return_loss_db(*rc_sweep(100.0, 150e-15))
    doubled, _ = figures.return_loss_db(*rc_sweep(100.0, 300e-15))
    assert loss - doubled > 4


def test_resistive_mismatch_gives_a_flat_return_loss():
    frequency = np.array([1e9, 3e9, 6.25e9])
    loss, _ = figures.return_loss_db(frequency, np.full(3, 150.0 + 0j))
    assert loss == pytest.approx(-20 * math.log10(50 / 250), abs=1e-9)


def test_worst_point_is_found_in_either_order():
    frequency = np.array([1e9, 6.25e9])
    bad, good = 150.0 + 0j, 105.0 + 0j
    assert figures.return_loss_db(frequency, np.array([bad, good]))[1] == pytest.approx(1e9)
    assert figures.return_loss_db(frequency, np.array([good, bad]))[1] == pytest.approx(6.25e9)


def test_points_above_the_stop_frequency_are_left_out():
    frequency = np.array([1e9, 6.25e9, 8e9])
    loss, at = figures.return_loss_db(frequency, np.array([105.0, 110.0, 300.0], dtype=complex))
    assert at == pytest.approx(6.25e9)
    assert loss == pytest.approx(-20 * math.log10(10 / 210), abs=1e-9)


@pytest.mark.parametrize("frequency, zdiff", [
    ([], []),
    ([1e9, 6.25e9], [100.0]),
    ([1e9, 5e9], [100.0, 100.0]),
    ([6.25e9, 1e9], [100.0, 100.0]),
    ([0.0, 6.25e9], [100.0, 100.0]),
    ([1e9, 6.25e9], [100.0, float("nan")]),
    ([1e9, 6.25e9], [100.0, -5.0 + 10j]),
])
def test_unusable_sweeps_fail(frequency, zdiff):
    with pytest.raises(MeasurementError):
        figures.return_loss_db(np.array(frequency, dtype=float), np.array(zdiff, dtype=complex))


def test_zout_is_half_the_differential_resistance():
    assert figures.zout_ohm(104.0 - 1.0j) == pytest.approx(52.0)
    with pytest.raises(MeasurementError):
        figures.zout_ohm(-3.0 + 0j)
    with pytest.raises(MeasurementError):
        figures.zout_ohm(complex(float("nan"), 0))


# pad pattern

def pattern_wave(bit_levels, delay=55e-12, edge=8e-12, settle=0.0, common=0.0):
    """Piecewise-linear pad waveform, bit n from delay + n UI, with straight edges of `edge`.

    With `settle` (a share), every run starts that far beyond its level and decays with a time
    constant of 2 UI, so it is still moving at the end of a run of seven.
    """
    time = np.arange(0, delay + (len(bit_levels) + 1) * UI, 0.25e-12)
    value = np.full_like(time, bit_levels[0])
    run_start = delay
    for index, level in enumerate(bit_levels):
        start = delay + index * UI
        if index and np.sign(level) != np.sign(bit_levels[index - 1]):
            run_start = start
        inside = time >= start
        previous = bit_levels[index - 1] if index else level
        ramp = np.clip((time[inside] - start) / edge, 0, 1)
        value[inside] = previous + ramp * (level - previous)
        value[inside] += settle * level * np.exp(-(time[inside] - run_start) / (2 * UI)) * \
            (time[inside] < start + UI)
    return time, value, np.full_like(time, common)


def levels_for(first, run, pattern=None):
    """Bit levels of start-up zeros, a run of ones, a run of zeros and a one."""
    bits = pattern or [0] * RUN + [1] * RUN + [0] * RUN + [1] * 5
    levels = []
    for index, bit in enumerate(bits):
        new = index == 0 or bits[index - 1] != bit
        size = first if new else run
        levels.append(size if bit else -size)
    return levels


SEARCH = (20e-12 + 2 * RUN * UI, 20e-12 + (2 * RUN + 3) * UI)


def test_pattern_levels_read_first_bits_and_run_ends():
    time, vdiff, vcommon = pattern_wave(levels_for(0.35, 0.2))
    levels = figures.pattern_levels(time, vdiff, vcommon, UI, RUN, *SEARCH, 0.7)
    assert levels["first_one"] == pytest.approx(0.35, abs=1e-6)
    assert levels["first_zero"] == pytest.approx(-0.35, abs=1e-6)
    assert levels["run_one"] == pytest.approx(0.2, abs=1e-6)
    assert levels["run_zero"] == pytest.approx(-0.2, abs=1e-6)
    swing_first = levels["first_one"] - levels["first_zero"]
    swing_run = levels["run_one"] - levels["run_zero"]
    assert figures.deemphasis_db(swing_first, swing_run) == pytest.approx(20 * math.log10(0.7 / 0.4))


def test_pattern_with_the_post_tap_inverted_gives_a_negative_deemphasis():
    time, vdiff, vcommon = pattern_wave(levels_for(0.2, 0.35))
    levels = figures.pattern_levels(time, vdiff, vcommon, UI, RUN, *SEARCH, 0.7)
    value = figures.deemphasis_db(levels["first_one"] - levels["first_zero"],
                                  levels["run_one"] - levels["run_zero"])
    assert value == pytest.approx(-20 * math.log10(0.7 / 0.4))


def test_unsettled_runs_fail():
    time, vdiff, vcommon = pattern_wave(levels_for(0.35, 0.2), settle=0.5)
    with pytest.raises(MeasurementError, match="settled"):
        figures.pattern_levels(time, vdiff, vcommon, UI, RUN, *SEARCH, 0.7)


def test_wrong_run_length_fails():
    bits = [0] * RUN + [1] * RUN + [0] * (RUN - 2) + [1] * 7
    time, vdiff, vcommon = pattern_wave(levels_for(0.35, 0.2, bits))
    with pytest.raises(MeasurementError):
        figures.pattern_levels(time, vdiff, vcommon, UI, RUN, *SEARCH, 0.7)


def test_flat_pads_fail():
    time, vdiff, vcommon = pattern_wave([0.2] * (3 * RUN + 5))
    with pytest.raises(MeasurementError, match="crossing"):
        figures.pattern_levels(time, vdiff, vcommon, UI, RUN, *SEARCH, 0.7)


def test_an_undriven_pad_fails():
    time, vdiff, vcommon = pattern_wave(levels_for(0.35, 0.2), common=0.2)
    with pytest.raises(MeasurementError, match="common mode"):
        figures.pattern_levels(time, vdiff, vcommon, UI, RUN, *SEARCH, 0.7)


def test_garbled_or_short_waveforms_fail():
    time, vdiff, vcommon = pattern_wave(levels_for(0.35, 0.2))
    broken = vdiff.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        figures.pattern_levels(time, broken, vcommon, UI, RUN, *SEARCH, 0.7)
    with pytest.raises(MeasurementError):
        figures.pattern_levels(time[:10], vdiff[:10], vcommon[:10], UI, RUN, *SEARCH, 0.7)
    with pytest.raises(MeasurementError):
        figures.pattern_levels(time, vdiff[:-1], vcommon, UI, RUN, *SEARCH, 0.7)
    with pytest.raises(MeasurementError):
        figures.pattern_levels([], [], [], UI, RUN, *SEARCH, 0.7)


def test_termination_is_taken_out_of_the_reading():
    driver = np.array([104.0 - 3.0j, 60.0 - 40.0j])
    reading = driver * 100.0 / (driver + 100.0)
    assert figures.without_termination(reading) == pytest.approx(driver)
    with pytest.raises(MeasurementError):
        figures.without_termination(np.array([100.0 + 0j]))
    with pytest.raises(MeasurementError):
        figures.without_termination(np.array([np.nan + 0j]))
    with pytest.raises(MeasurementError):
        figures.without_termination(np.array([], dtype=complex))


# held levels

def held_wave(settle_time=30e-12):
    """Two held states, 0.3 V then -0.2 V from 500 ps, each approached with a time constant."""
    time = np.arange(0, 1000e-12, 1e-12)
    value = np.where(time < 500e-12, 0.3 * (1 - np.exp(-time / settle_time)),
                     -0.2 + 0.5 * np.exp(-(time - 500e-12) / settle_time))
    return time, value


def test_held_levels_read_each_state():
    time, value = held_wave()
    found = figures.held_levels(time, {"pad": value, "twice": 2 * value},
                                {"first": 490e-12, "second": 990e-12}, 100e-12, 1e-4)
    assert found["first"]["pad"] == pytest.approx(0.3, abs=1e-6)
    assert found["second"]["pad"] == pytest.approx(-0.2, abs=1e-6)
    assert found["second"]["twice"] == pytest.approx(-0.4, abs=1e-6)


def test_unsettled_held_level_fails():
    time, value = held_wave(settle_time=60e-12)
    with pytest.raises(MeasurementError, match="settled"):
        figures.held_levels(time, {"pad": value}, {"first": 490e-12, "second": 990e-12},
                            100e-12, 1e-4)


def test_held_reading_outside_the_waveform_or_garbled_fails():
    time, value = held_wave()
    with pytest.raises(MeasurementError):
        figures.held_levels(time, {"pad": value}, {"late": 1200e-12}, 100e-12, 1e-4)
    with pytest.raises(MeasurementError):
        figures.held_levels(time, {"pad": value}, {"early": 50e-12}, 100e-12, 1e-4)
    broken = value.copy()
    broken[10] = np.nan
    with pytest.raises(MeasurementError):
        figures.held_levels(time, {"pad": broken}, {"first": 490e-12}, 100e-12, 1e-4)
    with pytest.raises(MeasurementError):
        figures.held_levels(time, {"pad": value[:-1]}, {"first": 490e-12}, 100e-12, 1e-4)
    with pytest.raises(MeasurementError):
        figures.held_levels([], {"pad": []}, {"first": 490e-12}, 100e-12, 1e-4)


def test_only_the_named_vectors_must_settle():
    time, value = held_wave()
    slow = held_wave(settle_time=60e-12)[1]
    found = figures.held_levels(time, {"pad": value, "common": slow}, {"first": 490e-12},
                                100e-12, 1e-4, ["pad"])
    assert found["first"]["common"] == pytest.approx(slow[490], abs=1e-9)
    with pytest.raises(MeasurementError, match="common"):
        figures.held_levels(time, {"pad": value, "common": slow}, {"first": 490e-12},
                            100e-12, 1e-4, ["pad", "common"])
    with pytest.raises(MeasurementError):
        figures.held_levels(time, {"pad": value}, {"first": 490e-12}, 100e-12, 1e-4, ["missing"])
